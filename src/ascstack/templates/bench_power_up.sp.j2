* drive power-up, ramp and held reference, rendered by ascstack block drive
Xdut inp inn outp outn loadp loadn en1 en2 en4 vdd 0 drive

* held = 0 ramps VDD from 0 V with every node discharged, held = 1 starts
* at full supply with the reference forced into its zero-current state
.param held = 0
Vsup vdd 0 pwl(0 {held * vdd} {{ ramp }} {vdd})
{%- for weight in weights %}
Ven{{ weight }} en{{ weight }} 0 pwl(0 {held * vdd} {{ ramp }} {vdd})
{%- endfor %}

* drain feeds: the modelled choke and output shunt inductor
{%- for side in ("p", "n") %}
Xchoke_{{ side }} vdd out{{ side }} 0 {{ inductors.choke.name }}
Xout_shunt_{{ side }} out{{ side }} vdd 0 {{ inductors.output_shunt.name }}
{%- endfor %}
* ports as 50 ohm
Rload_p loadp 0 50
Rload_n loadn 0 50
Rin_p inp 0 50
Rin_n inn 0 50

* At ss, wcs, -40 C the held case's first point needs between 1000 and 5000
* Newton iterations, since the start-up pulls against the held nodes. With
* fewer, ngspice fell back on gmin and source stepping, both failed, and its
* transient op then let VP settle at its live value, so the loop was not
* dead at its release and the bench printed no ratio.
.option itl1=5000

* Both cases run without uic, so .ic holds these nodes only for the initial
* operating point. That also reaches the other pieces of an extracted net.
.ic v(xdut.vp)={held * vdd} v(xdut.vn)=0 v(xdut.xref.src)=0

* The live operating point at full supply, which the end currents are held
* against. The constant-gm loop has a zero-current solution too, so VN is
* started near its live value. In the transients .ic takes precedence.
.nodeset v(xdut.vn)={{ live_vn }}

* reference resistor at the run's corner
* The kit's rppd applies its 6 nm width offset twice (in the subcircuit and
* as the r3_cmc xw), and its temperature terms move the value by about 1 %
* at -40 C and 85 C, so both are kept here.
.param rs_body = {rsh_rppd * {{ rs.l }} / ({{ rs.w }} + {{ rs.dw }})}
.param rs_ends = {2 * {{ rs.end }} / {{ rs.w }}}
.csparam rs_body = {rs_body}
.csparam rs_ends = {rs_ends}
Btemp celsius 0 V = temper

.control
set num_threads=1
let i_ref_ua = {{ i_ref * 1e6 }}

* live reference current at the run's corner
alterparam held = 1
reset
op
let dt = v(celsius) - {{ rs.tnom }}
let rs_ohms = rs_body * (1 + {{ rs.tc1 }} * dt + {{ rs.tc2 }} * dt * dt) + rs_ends * (1 + ({{ rs.tc1_end }}) * dt)
let live_ua = v(xdut.xref.src) / rs_ohms * 1e6
set live = "$&live_ua"
echo "live_ua = $&live_ua"
{%- for case in ("ramp", "held") %}
{%- if case == "held" %}

* zero-current state at full supply, released at t = 0
alterparam held = 1
reset
{%- else %}

* ramp from discharged nodes
alterparam held = 0
reset
{%- endif %}
save all @n.xdut.xstart.xms_load.nsg13_hv_pmos[ids]
tran {{ step }} {{ stop[case] }}
let last = length(time) - 1
let dt = v(celsius)[0] - {{ rs.tnom }}
let rs_ohms = rs_body * (1 + {{ rs.tc1 }} * dt + {{ rs.tc2 }} * dt * dt) + rs_ends * (1 + ({{ rs.tc1_end }}) * dt)
let iref_ua = v(xdut.xref.src) / rs_ohms * 1e6
let end_ua = iref_ua[last]
let vdd_start = v(vdd)[0]
let vp_start = v(xdut.vp)[0]
let vn_start = v(xdut.vn)[0]
set {{ case }}_end = "$&end_ua"
set {{ case }}_vdd_start = "$&vdd_start"
set {{ case }}_vp_start = "$&vp_start"
set {{ case }}_vn_start = "$&vn_start"
echo "{{ case }}_end_ua = $&end_ua"

* start-up branch current at the end
* This is a device probe, which only the schematic has, so it will need a
* labelled net in the start-up branch once the layout exists. A tile without
* the start-up fails the measure and keeps the -1.
let {{ case }}_startup_ids = -1
meas tran {{ case }}_startup_ids find @n.xdut.xstart.xms_load.nsg13_hv_pmos[ids] at={{ stop[case] }}
let startup_ua = -1
if {{ case }}_startup_ids ne -1
  let startup_ua = abs({{ case }}_startup_ids) * 1e6
end
set {{ case }}_startup = "$&startup_ua"

* time to 90 % of the live current, after the last sample under it
* A negative ramp time means the reference got there before VDD finished
* its edge.
let level_ua = 0.9 * $live
let below = iref_ua lt level_ua
let last_below = vecmax(below * vector(length(time)))
if last_below lt last
  let t90_us = (time[last_below + 1] - {{ origin[case] }}) * 1e6
  echo "{{ case }}_t90_us = $&t90_us"
else
  echo "{{ case }}: the reference current ends under 90 % of its live value"
end
{%- endfor %}

* least end current over the live one and over I_REF, greater start-up current
let ramp_end = $ramp_end
let held_end = $held_end
let live_end = $live
let least = (ramp_end + held_end - abs(ramp_end - held_end)) / 2
let ratio = least / live_end
let sizing_ratio = least / i_ref_ua
echo "power_up_sizing_ratio = $&sizing_ratio"
let ramp_load = $ramp_startup
let held_load = $held_startup
let startup = (ramp_load + held_load + abs(ramp_load - held_load)) / 2
if (ramp_load ge 0) * (held_load ge 0)
  echo "startup_end_ua = $&startup"
else
  echo "no start-up current: the probe found no xms_load device"
end
echo "held_release_vp_v = $held_vp_start"

* The held case shows the start-up only if the loop was dead at the release,
* the ramp only if it began discharged, and the ratio means something only
* if the live point was found. The ratio is left out otherwise, which fails
* the row.
let held_vdd = $held_vdd_start
let held_dead = ($held_vp_start ge 0.99 * held_vdd) * ($held_vn_start le 0.01 * held_vdd)
let ramp_discharged = (abs($ramp_vdd_start) le 1e-6) * (abs($ramp_vp_start) le 1e-6) * (abs($ramp_vn_start) le 1e-6)
let live_found = live_end ge {{ live_floor }} * i_ref_ua
if held_dead * ramp_discharged * live_found
  echo "power_up_ratio = $&ratio"
else
  echo "no power-up ratio: the held case was not dead at its release, the ramp did not start discharged, or the live point was not found"
end
.endc
.end
