* drive peak terminal voltages at each mode's OCP1dB drive, rendered by ascstack block drive
Xdut inp inn outp outn loadp loadn en1 en2 en4 vdd 0 drive
Vsup vdd 0 {vdd}
{%- for weight in weights %}
Ven{{ weight }} en{{ weight }} 0 {vdd}
{%- endfor %}

* source: the compression bench's stepped tone while sweep = 1, and a
* steady tone of amplitude v(exact) once the OCP1dB drive is known
Vamp amp 0 pwl({{ staircase }})
Vsweep sweep 0 1
Vexact exact 0 0
Bdrive drive 0 V = (v(sweep) * v(amp) + v(exact)) * sin({{ omega }} * time)
Rsource drive port1 {{ plan.source_ohms }}
Xbalun1 port1 src_p src_n 0 ideal_balun

* load: 100 ohm differential
Xbalun2 port2 loadp loadn 0 ideal_balun
Rload port2 0 {{ plan.load_ohms }}

{%- for side in ("p", "n") %}
{%- set upper = side | upper %}

* side {{ upper }}: input match, and the drain feeds from feed_{{ side }}, which
* sits at VDD for the sweep and is raised by the feed's DC drop for the peaks
Xin_shunt_{{ side }} src_{{ side }} 0 0 {{ inductors.input_shunt.name }}
Xin_series_{{ side }} src_{{ side }} in{{ side }} 0 {{ inductors.input_series.name }}
Vfeed_{{ side }} vdd feed_{{ side }} 0
Xchoke_{{ side }} feed_{{ side }} out{{ side }} 0 {{ inductors.choke.name }}
Xout_shunt_{{ side }} out{{ side }} feed_{{ side }} 0 {{ inductors.output_shunt.name }}
{%- endfor %}

.control
set num_threads=1
set filetype=ascii
listing e > stress_listing.txt
op
let supply = v(vdd)
set vsupply = "$&supply"
{%- if parked_probes %}
save all {{ parked_probes | join(" ") }}
{%- endif %}
{%- for name, code in codes.items() %}

* mode {{ name }} ({{ code }}, EN4 EN2 EN1)
{%- for weight, bit in zip(order, code) %}
alter Ven{{ weight }} dc = {{ "$vsupply" if bit == "1" else "0" }}
{%- endfor %}
alter Vfeed_p dc = 0
alter Vfeed_n dc = 0
alter Vsweep dc = 1
alter Vexact dc = 0

* OCP1dB drive from the stepped sweep, as the compression bench finds it
tran {{ step }} {{ stop }} 0 {{ step }}
write stress_{{ name }}_sweep.raw v(drive) v(loadp) v(loadn) v(vdd) i(Vsup){% for weight in weights %} v(en{{ weight }}){% endfor %}
linearize v(loadp) v(loadn)
let phase = {{ omega }} * time
let out = v(loadp) - v(loadn)
let out_c = out * cos(phase)
let out_s = out * sin(phase)
* The levels' available powers are taken from the plan. Measured here, after
* linearize, they read about 0.02 dB low, and the exact drive would fall short
* of the compression bench's by as much.
{%- for level, (first, last) in zip(plan.levels_dbm, windows) %}
let pin{{ loop.index0 }} = {{ level }}
let gain{{ loop.index0 }} = 10 * log10(4 * (mean(out_c[{{ first }},{{ last }}])^2 + mean(out_s[{{ first }},{{ last }}])^2) / (2 * {{ plan.load_ohms }}) / 1e-3) - pin{{ loop.index0 }}
{%- endfor %}
let compressed = gain0 - 1
set found = 0
{%- for index in range(1, plan.levels_dbm | length) %}
if $found = 0
  if gain{{ index }} <= compressed
    let pin_1db = pin{{ index - 1 }} + (pin{{ index }} - pin{{ index - 1 }}) * (gain{{ index - 1 }} - compressed) / (gain{{ index - 1 }} - gain{{ index }})
    set found = 1
  end
end
{%- endfor %}
if $found = 1
  let amplitude = sqrt(8 * {{ plan.source_ohms }} * 1e-3 * 10 ^ (pin_1db / 10))
  set amplitude_text = "$&amplitude"
  echo "{{ name }}_drive_target_dbm = $&pin_1db"
else
  set amplitude_text = 0
  echo "stress: mode {{ name }} never reached 1 dB of compression in the sweep"
end
alter Vsweep dc = 0
alter Vexact dc = $amplitude_text

* feeds raised by their own DC drop, so that the drains rest at VDD
{%- for round in range(feed_rounds) %}
op
let raise_p = -i(Vfeed_p) * {{ feed_ohms }}
let raise_n = -i(Vfeed_n) * {{ feed_ohms }}
set feed_p_text = "$&raise_p"
set feed_n_text = "$&raise_n"
alter Vfeed_p dc = $feed_p_text
alter Vfeed_n dc = $feed_n_text
{%- endfor %}

* peaks at the OCP1dB drive
tran {{ exact_step }} {{ exact_stop }} 0 {{ exact_step }}
write stress_{{ name }}.raw
{%- endfor %}
.endc
.end
