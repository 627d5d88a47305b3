constant-gm reference without start-up, fast corner
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_typ
.temp -40
.param vsup=3.6 startup=0 tramp=10u
.include cgm_ref.inc
* cgm_start is defined but not placed. ngspice expands subcircuits before it reads .if in bench.inc.
.include cgm_start.inc
.include bench.inc
.end
