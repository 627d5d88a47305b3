* drive drain and input-pin admittance at 2.45 GHz in full mode, rendered by ascstack block drive
Xdut inp inn outp outn loadp loadn en1 en2 en4 vdd 0 drive
Vsup vdd 0 {vdd}
{%- for weight in weights %}
Ven{{ weight }} en{{ weight }} 0 {vdd}
{%- endfor %}

* DC feed through a large choke, AC probes through large capacitors
Lfeed_p vdd outp 1
Lfeed_n vdd outn 1
Vdrain probe_d 0 dc 0 ac 0
Cdrain probe_d outp 1
Vpin probe_g 0 dc 0 ac 0
Cpin probe_g inp 1
Rload_p loadp 0 1e9
Rload_n loadn 0 1e9
Rin_n inn 0 50
* INP reaches ground through capacitors alone, and without a DC path the
* operating point failed (singular at the coupling capacitor) with the drain
* left at 0 V. 1 Tohm adds 1e-9 mS to the pin.
Rpin_dc inp 0 1e12

.control
set num_threads=1
* The first small-signal run after the operating point gave a drain
* admittance far off the later ones, so a throwaway run goes first.
op
ac lin 1 {{ centre }} {{ centre }}
alter Vdrain ac = 1
ac lin 1 {{ centre }} {{ centre }}
let drain_g = real(-i(Vdrain)) * 1e3
let drain_b = imag(-i(Vdrain)) * 1e3
echo "drain_g_ms = $&drain_g"
echo "drain_b_ms = $&drain_b"
alter Vdrain ac = 0
alter Vpin ac = 1
ac lin 1 {{ centre }} {{ centre }}
let pin_g = real(-i(Vpin)) * 1e3
let pin_b = imag(-i(Vpin)) * 1e3
echo "pin_g_ms = $&pin_g"
echo "pin_b_ms = $&pin_b"
.endc
.end
