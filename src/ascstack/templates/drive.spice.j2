* drive: multimode differential cascode driver, written by ascstack from src/ascstack/design/bias.py
* modes (EN4 EN2 EN1): {% for name, code in codes.items() %}{{ name }}={{ code }}{{ ", " if not loop.last }}{% endfor %}
{{ array_netlist.rstrip() }}

.subckt drive_reference VDD VP VN VSS
xmp_r VP VP VDD VDD {{ b.ref_pmos.spice }}
xmp_d VN VP VDD VDD {{ b.ref_pmos.spice }}
xmn_d VN VN VSS VSS {{ b.ref_diode.spice }}
xmn_w VP VN src VSS {{ b.ref_wide.spice }}
xrs src VSS VSS {{ b.ref_resistor.spice }}
.ends drive_reference

* Pulls VP down and charges VN while the loop is dead, and turns itself off
* once VN is up. The load gate sits on VN and xms_drop holds x above ground,
* which keeps the load inside its rating at 3.6 V.
.subckt drive_startup VDD VP VN VSS
xms_load x VN VDD VDD {{ b.start_load.spice }}
xms_drop x x y VSS {{ b.start_small.spice }}
xms_sense y VN VSS VSS {{ b.start_small.spice }}
xms_kick VP x VN VSS {{ b.start_small.spice }}
.ends drive_startup

.subckt drive_divider EN OUT VSS
xtop EN OUT VSS {{ divider[0].spice }}
xbottom OUT VSS VSS {{ divider[1].spice }}
.ends drive_divider

.subckt drive_inverter IN OUT VR VSS
xp OUT IN VR VR {{ b.inverter_p.spice }}
xn OUT IN VSS VSS {{ b.inverter_n.spice }}
.ends drive_inverter

* The PMOS well sits on the on level, its own source.
.subckt drive_cg_switch CG ENB VON VPARK VSS
xp CG ENB VON VON {{ b.switch_p.spice }}
xn CG ENB VPARK VSS {{ b.switch_n.spice }}
.ends drive_cg_switch

{%- if trim_resistor and b.full_select | length == 2 %}

.subckt drive_nor A B OUT VR VSS
xpa x A VR VR {{ b.nor_p.spice }}
xpb OUT B x VR {{ b.nor_p.spice }}
xna OUT A VSS VSS {{ b.inverter_n.spice }}
xnb OUT B VSS VSS {{ b.inverter_n.spice }}
.ends drive_nor
{%- endif %}

.subckt drive_side IN OUT LOAD {% for weight in weights %}CG{{ weight }} {% endfor %}MID GCS VBIAS {{ "FULL_ON " if trim_resistor }}VSS
* input coupling and CS gate feed
{%- for index in range(b.input_units) %}
xcin{{ index + 1 }} IN GCS {{ b.cmim_unit.spice }}
{%- endfor %}
xrgate VBIAS GCS VSS {{ gate_resistor.spice }}
{%- if trim_resistor %}

* full-mode input trim
* The trim stays in the side to keep its lead to the CS gate, an RF node, short.
xtrim GCS FULL_ON trim VSS {{ b.trim_switch.spice }}
xrtrim trim VBIAS VSS {{ trim_resistor.spice }}
{%- endif %}

* CG bypasses
{%- for weight in weights %}
xcg{{ weight }}_bypass CG{{ weight }} VSS {{ b.cg_bypass.spice }}
{%- endfor %}

* cell array and output series capacitor
* The array's CG ports come in the order of --cells, not sorted.
xarray OUT {% for weight in array_weights %}CG{{ weight }} {% endfor %}MID GCS VSS VSS {{ array_name }}
xcout OUT LOAD {{ b.series_cap.spice }}
{%- if load_resistor %}

* load shunt
xrload LOAD VSS VSS {{ load_resistor.spice }}
{%- endif %}
.ends drive_side

.subckt drive INP INN OUTP OUTN LOADP LOADN EN1 EN2 EN4 VDD VSS
* reference
xref VDD vp vn VSS drive_reference
xstart VDD vp vn VSS drive_startup

* internal switch rail
xrail_feed vr vp VDD VDD {{ b.rail_feed.spice }}
{%- for index in range(b.rail_diodes) %}
{%- set top = "vr" if loop.first else "rail" ~ index %}
{%- set bottom = "VSS" if loop.last else "rail" ~ (index + 1) %}
xrail{{ index + 1 }} {{ top }} {{ top }} {{ bottom }} VSS {{ b.rail_diode.spice }}
{%- endfor %}

* enables
{%- for weight in weights %}
xdiv{{ weight }} EN{{ weight }} en{{ weight }}_div VSS drive_divider
xinv{{ weight }} en{{ weight }}_div en{{ weight }}_b vr VSS drive_inverter
{%- endfor %}

* mode legs into the PMOS mirror
xleg_base psum vn VSS VSS {{ legs[0].spice }}
{%- for weight, leg in legs[1].items() %}
xleg{{ weight }} psum vn leg{{ weight }} VSS {{ leg.spice }}
xleg{{ weight }}_switch leg{{ weight }} en{{ weight }}_div VSS VSS {{ b.leg_switch.spice }}
{%- endfor %}
xmirror psum psum VDD VDD {{ b.mirror_pmos.spice }}
xmirror_bias vbias psum VDD VDD {{ b.mirror_pmos.spice }}
xmirror_replica vrep psum VDD VDD {{ b.mirror_pmos.spice }}

* CS bias diode, one CS finger
xbias vbias vbias VSS VSS {{ b.bias_diode.spice }}
xbias_bypass vbias VSS {{ b.cmim_unit.spice }}

* replica of one cascode unit: on level and mid node
xreplica_cg vrep vrep vmid_replica VSS {{ b.replica_cg.spice }}
{%- for index in range(b.replica_cs_fingers) %}
xreplica_cs{{ index + 1 }} vmid_replica vmid_replica VSS VSS {{ b.bias_diode.spice }}
{%- endfor %}

* level ladder across the replica's CG
{%- for top, bottom in b.ladder_taps %}
xladder{{ loop.index }} {{ top }} {{ bottom }} VSS {{ ladder[loop.index0].spice }}
{%- endfor %}

* low mode's levels, selected by EN{{ select[0] }}
xinv_select en{{ select[0] }}_b en{{ select[0] }}_bb vr VSS drive_inverter
{%- set low = "en" ~ select[0] ~ ("_bb" if select[1] else "_b") %}
{%- set rest = "en" ~ select[0] ~ ("_b" if select[1] else "_bb") %}
xon_rest von {{ low }} {{ b.on_rest }} vrep {{ b.level_switch.spice }}
xon_low von {{ rest }} von_low vrep {{ b.level_switch.spice }}
xpark_rest vpark {{ rest }} vpark_rest VSS {{ b.park_switch.spice }}
xpark_low vpark {{ low }} vpark_low VSS {{ b.park_switch.spice }}

{%- if trim_resistor %}

* full-mode select for the input trim
{%- set select = b.full_select %}
{%- if select | length == 1 %}
xfull_select en{{ select[0] }}_b full_on vr VSS drive_inverter
{%- else %}
xfull_select en{{ select[0] }}_b en{{ select[1] }}_b full_on vr VSS drive_nor
{%- endif %}
{%- endif %}

* sides
{%- for side in ("p", "n") %}
{%- set upper = side | upper %}
xside_{{ side }} IN{{ upper }} OUT{{ upper }} LOAD{{ upper }} {% for weight in weights %}cg{{ weight }}_{{ side }} {% endfor %}mid_{{ side }} gcs_{{ side }} vbias {{ "full_on " if trim_resistor }}VSS drive_side
{%- endfor %}

* CG switches
{%- for side in ("p", "n") %}
{%- for weight in weights %}
xsw{{ weight }}{{ side }} cg{{ weight }}_{{ side }} en{{ weight }}_b von vpark VSS drive_cg_switch
{%- endfor %}
{%- endfor %}

* supply bypass
{%- for index in range(b.vdd_units) %}
xcvdd{{ index + 1 }} VDD VSS {{ b.cmim_unit.spice }}
{%- endfor %}
.ends drive
