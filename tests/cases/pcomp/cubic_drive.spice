* cubic stand-in for the drive tile and for the bench's inductors
.param a1=4 a3_full=4.1 a3_low=8.2 idle=0.005 bias=0.015

.subckt drive inp inn outp outn loadp loadn en1 en2 en4 vdd vss
Rin_p inp vss 50
Rin_n inn vss 50

* The cube is written as a product, because ngspice takes x^3 as |x|^3.
* a3 is larger while EN2 is low, so the low mode compresses 3 dB earlier.
Bx x vss V = v(inp) - v(inn)
Bcubic y vss V = {a1} * v(x) - ({a3_low} + ({a3_full} - {a3_low}) * u(v(en2) - 0.5 * v(vdd))) * v(x) * v(x) * v(x)
Bout_p drive_p vss V = 0.5 * v(y)
Bout_n drive_n vss V = -0.5 * v(y)
Rout_p drive_p loadp 50
Rout_n drive_n loadn 50

* supply: a fixed draw, and a larger one while EN2 is high
Rfeed_p outp vdd 1k
Rfeed_n outn vdd 1k
Bsupply vdd vss I = {idle} + {bias} * u(v(en2) - 0.5 * v(vdd))
.ends drive

.subckt stand_series a b sub
R1 a b 1m
.ends stand_series

.subckt stand_open a b sub
R1 a b 1G
.ends stand_open
