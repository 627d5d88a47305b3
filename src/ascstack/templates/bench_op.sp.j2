* drive operating point over the modes, rendered by ascstack block drive
Xdut inp inn outp outn loadp loadn en1 en2 en4 vdd 0 drive
Vsup vdd 0 {vdd}
{%- for weight in weights %}
Ven{{ weight }} en{{ weight }} 0 {vdd}
{%- endfor %}

* drain feeds: the modelled choke and output shunt inductor, metered
{%- for side in ("p", "n") %}
Vfeed_{{ side }} vdd feed_{{ side }} 0
Xchoke_{{ side }} feed_{{ side }} out{{ side }} 0 {{ inductors.choke.name }}
Xout_shunt_{{ side }} out{{ side }} feed_{{ side }} 0 {{ inductors.output_shunt.name }}
{%- endfor %}
* ports as 50 ohm
Rload_p loadp 0 50
Rload_n loadn 0 50
Rin_p inp 0 50
Rin_n inn 0 50

.control
set num_threads=1
set filetype=ascii
op
let supply = v(vdd)
set vsupply = "$&supply"
* Each op opens a new plot, so the greatest fraction is carried in a variable.
* max(a, b) is written (a + b + |a - b|) / 2, since ngspice's max() takes one vector.
set fraction = 0
{%- for name, code in codes.items() %}

* mode {{ name }} ({{ code }}, EN4 EN2 EN1)
{%- for weight, bit in zip(order, code) %}
alter Ven{{ weight }} dc = {{ "$vsupply" if bit == "1" else "0" }}
{%- endfor %}
op
* every node, for the terminal-voltage post script; written before any let
write terminals_{{ name }}.raw
{%- for weight in weights %}
let {{ name }}_en{{ weight }} = v(en{{ weight }})
echo "{{ name }}_en{{ weight }}_v = $&{{ name }}_en{{ weight }}"
{%- endfor %}
{%- for side in ("p", "n") %}
let {{ name }}_cs_{{ side }} = i(Vfeed_{{ side }})
let {{ name }}_parked_{{ side }} = 0
{%- for device in parked[name] %}
let {{ name }}_parked_{{ side }} = {{ name }}_parked_{{ side }} + abs(@n.xdut.xside_{{ side }}.xarray.{{ device }}.nsg13_hv_nmos[ids])
{%- endfor %}
let share = {{ name }}_parked_{{ side }} / {{ name }}_cs_{{ side }}
let greatest = ($fraction + share + abs($fraction - share)) / 2
set fraction = "$&greatest"
{%- endfor %}
let {{ name }}_cs_ma = {{ name }}_cs_p * 1e3
let {{ name }}_supply_ma = -i(Vsup) * 1e3
let {{ name }}_von = v(xdut.von)
let {{ name }}_vpark = v(xdut.vpark)
let {{ name }}_mid = v(xdut.mid_p)
let {{ name }}_vrep = v(xdut.vrep)
let {{ name }}_vmid_replica = v(xdut.vmid_replica)
* mid node over the CS's saturation voltage, where the small-signal gain is taken
let {{ name }}_cs_headroom = v(xdut.mid_p) - @n.xdut.xside_p.xarray.xcs1.nsg13_hv_nmos[vdss]
let share_p = {{ name }}_parked_p / {{ name }}_cs_p
let share_n = {{ name }}_parked_n / {{ name }}_cs_n
let {{ name }}_fraction = (share_p + share_n + abs(share_p - share_n)) / 2
echo "{{ name }}_cs_ma = $&{{ name }}_cs_ma"
echo "{{ name }}_supply_ma = $&{{ name }}_supply_ma"
echo "{{ name }}_von_v = $&{{ name }}_von"
echo "{{ name }}_vpark_v = $&{{ name }}_vpark"
echo "{{ name }}_mid_v = $&{{ name }}_mid"
echo "{{ name }}_vrep_v = $&{{ name }}_vrep"
echo "{{ name }}_vmid_replica_v = $&{{ name }}_vmid_replica"
echo "{{ name }}_cs_headroom_v = $&{{ name }}_cs_headroom"
echo "{{ name }}_parked_fraction = $&{{ name }}_fraction"
{%- if parked[name] %}

* expected drain peak: VDD plus the swing that the planned drain load takes
* from the mode's current, or the swing down to the CG's knee if that is less
let current_swing = {{ name }}_cs_p * {{ drain_load }}
let knee_swing = v(vdd) - {{ name }}_mid - {{ cg_knee }}
let {{ name }}_swing = (current_swing + knee_swing - abs(current_swing - knee_swing)) / 2
let {{ name }}_peak = v(vdd) + {{ name }}_swing
let {{ name }}_margin = 3.3 - ({{ name }}_peak - {{ name }}_vpark)
echo "{{ name }}_drain_peak_v = $&{{ name }}_peak"
echo "{{ name }}_park_margin_v = $&{{ name }}_margin"
{%- endif %}
{%- endfor %}
echo "parked_fraction = $fraction"
.endc
.end
