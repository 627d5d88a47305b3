* one hv NMOS between fixed sources with a tone on its drain, for the stress post's peaks
.subckt dut d g s b
Xm1 d g s b sg13_hv_nmos w=1u l=0.6u ng=1
.ends dut

Xdut drain gate source 0 dut
Vgate gate 0 1.2
Vsource source 0 0.3
* 0 ohm source: offset 1.8 V, amplitude 1.2 V at 2.45 GHz
Vdrain drain 0 sin(1.8 1.2 2.45e9)

.control
set num_threads=1
set filetype=ascii
listing e > stress_listing.txt
* 16 periods at 96 points per period
tran 4.2517e-12 6.530612e-09 0 4.2517e-12
write stress_full.raw
.endc
.end
