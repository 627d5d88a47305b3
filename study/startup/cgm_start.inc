* start-up for cgm_ref
* The load gate sits on vn rather than ground, and the diode-connected xms_drop holds x about 0.6 V
* above ground once the reference runs. Both keep the load below the 3.3 V rating at a 3.6 V supply.
.subckt cgm_start vdd vp vn
xms_load x vn vdd vdd sg13_hv_pmos w=0.5u l=20u
xms_drop x x y 0 sg13_hv_nmos w=2u l=1u
xms_sense y vn 0 0 sg13_hv_nmos w=2u l=1u
xms_kick vp x vn 0 sg13_hv_nmos w=2u l=1u
.ends cgm_start
