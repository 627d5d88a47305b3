* drive compression over the modes, stepped 2.45 GHz tone, rendered by ascstack block drive
Xdut inp inn outp outn loadp loadn en1 en2 en4 vdd 0 drive
Vsup vdd 0 {vdd}
{%- for weight in weights %}
Ven{{ weight }} en{{ weight }} 0 {vdd}
{%- endfor %}

* source: a tone whose amplitude steps through the levels, behind 100 ohm
* differential. v(drive) is the open-circuit voltage, so each level's
* available power is |v(drive)|^2 / (8 x 100 ohm).
Vamp amp 0 pwl({{ staircase }})
Bdrive drive 0 V = v(amp) * sin({{ omega }} * time)
Rsource drive port1 {{ plan.source_ohms }}
Xbalun1 port1 src_p src_n 0 ideal_balun

* load: 100 ohm differential through the same balun as the sp bench
Xbalun2 port2 loadp loadn 0 ideal_balun
Rload port2 0 {{ plan.load_ohms }}

{%- for side in ("p", "n") %}
{%- set upper = side | upper %}

* side {{ upper }}: input match, choke and shunt inductor of the output match
Xin_shunt_{{ side }} src_{{ side }} 0 0 {{ inductors.input_shunt.name }}
Xin_series_{{ side }} src_{{ side }} in{{ side }} 0 {{ inductors.input_series.name }}
Xchoke_{{ side }} vdd out{{ side }} 0 {{ inductors.choke.name }}
Xout_shunt_{{ side }} out{{ side }} vdd 0 {{ inductors.output_shunt.name }}
{%- endfor %}

.control
set num_threads=1
set filetype=ascii
op
let supply = v(vdd)
set vsupply = "$&supply"
* The post step decodes each mode's enables from its waveform file and
* refuses a mode whose code is not the one planned.
{%- for name, code in codes.items() %}

* mode {{ name }} ({{ code }}, EN4 EN2 EN1)
{%- for weight, bit in zip(order, code) %}
alter Ven{{ weight }} dc = {{ "$vsupply" if bit == "1" else "0" }}
{%- endfor %}
tran {{ step }} {{ stop }} 0 {{ step }}
write pcomp_{{ name }}.raw v(drive) v(loadp) v(loadn) v(vdd) i(Vsup){% for weight in weights %} v(en{{ weight }}){% endfor %}
{%- endfor %}
.endc
.end
