* drive S-parameters over the modes, rendered by ascstack block drive
Xdut inp inn outp outn loadp loadn en1 en2 en4 vdd 0 drive
Vsup vdd 0 {vdd}
{%- for weight in weights %}
Ven{{ weight }} en{{ weight }} 0 {vdd}
{%- endfor %}

* 100 ohm differential ports through ideal baluns
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 100
Xbalun1 port1 src_p src_n 0 ideal_balun
Vport2 port2 0 dc 0 ac 0 portnum 2 z0 100
Xbalun2 port2 loadp loadn 0 ideal_balun
* reference of the Touchstone files that each mode writes
.csparam Rbase=100

{%- for side in ("p", "n") %}
{%- set upper = side | upper %}

* side {{ upper }}: input match, choke and shunt inductor of the output match
Xin_shunt_{{ side }} src_{{ side }} 0 0 {{ inductors.input_shunt.name }}
Xin_series_{{ side }} src_{{ side }} in{{ side }} 0 {{ inductors.input_series.name }}
Xchoke_{{ side }} vdd out{{ side }} 0 {{ inductors.choke.name }}
Xout_shunt_{{ side }} out{{ side }} vdd 0 {{ inductors.output_shunt.name }}
{%- endfor %}

* In one mismatch sample ngspice's direct Newton settled on a false point
* with a CS gate at -1e17 V and 10 A of supply current. Gmin stepping finds
* the true one, and a supply current far off the tile's still stops the figures.
.option noopiter

.control
set num_threads=1
op
let supply = v(vdd)
set vsupply = "$&supply"
set s21_least = 1e9
set s21_greatest = -1e9
set enables_repeated = 0
set op_false = 0
{{ mu_start }}
{%- for name, code in codes.items() %}

* mode {{ name }} ({{ code }}, EN4 EN2 EN1)
{%- for weight, bit in zip(order, code) %}
alter Ven{{ weight }} dc = {{ "$vsupply" if bit == "1" else "0" }}
{%- endfor %}
op
let code = {% for weight in weights %}{{ "+ " if not loop.first }}{{ weight }} * v(en{{ weight }}) / v(vdd) {% endfor %}
let code_rounded = floor(code + 0.5)
set code_now = "$&code_rounded"
let supply_ma = -i(Vsup) * 1e3
if supply_ma < 1
  set op_false = 1
end
if supply_ma > 500
  set op_false = 1
end
echo "{{ name }}_supply_ma = $&supply_ma"
{%- for weight in weights %}
echo "{{ name }}_en{{ weight }}_v = $&v(en{{ weight }})"
{%- endfor %}
sp lin {{ points }} {{ start }} {{ stop }}
wrs2p sp_{{ name }}.s2p
let s21 = db(S_2_1)
let s11 = db(S_1_1)
let s22 = db(S_2_2)
meas sp {{ name }}_s21_db find s21 at={{ centre }}
meas sp {{ name }}_s11_db find s11 at={{ centre }}
meas sp {{ name }}_s22_db find s22 at={{ centre }}
{{ mu_lines(name) }}let least = ($s21_least + {{ name }}_s21_db - abs($s21_least - {{ name }}_s21_db)) / 2
let greatest = ($s21_greatest + {{ name }}_s21_db + abs($s21_greatest - {{ name }}_s21_db)) / 2
set s21_least = "$&least"
set s21_greatest = "$&greatest"
{%- if not loop.first %}
if $code_now = $code_before
  set enables_repeated = 1
end
{%- endif %}
set code_before = "$code_now"
{%- endfor %}

* The figures stand only if every mode's enable code differed from the one
* before and every mode drew a supply current that the tile can draw.
if $op_false = 1
  echo "sp: a mode drew under 1 mA or over 500 mA at its operating point, which is a false point"
else
if $enables_repeated = 0
  let spread = $s21_greatest - $s21_least
  echo "s21_min_db = $s21_least"
  echo "s21_spread_db = $&spread"
{{ mu_end(codes | length) | indent(2, true) }}else
  echo "sp: two modes ran with the same enable code"
end
end
.endc
.end
