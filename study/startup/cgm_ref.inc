* constant-gm (beta-multiplier) reference, hv devices
* vdd_r feeds the resistor branch, vdd_d the diode branch, so each branch current can be metered
.subckt cgm_ref vdd_r vdd_d vp vn rs_l=13.4u
xmp_r vp vp vdd_r vdd_r sg13_hv_pmos w=32u l=1u ng=4
xmp_d vn vp vdd_d vdd_d sg13_hv_pmos w=32u l=1u ng=4
xmn_d vn vn 0 0 sg13_hv_nmos w=12u l=1u ng=2
xmn_w vp vn src 0 sg13_hv_nmos w=48u l=1u ng=8
xrs src 0 0 rppd w=2u l={rs_l}
.ends cgm_ref
