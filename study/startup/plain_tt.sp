constant-gm reference without start-up, typical corner
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=3.3 startup=0 tramp=10u
.include cgm_ref.inc
* cgm_start is defined but not placed. ngspice expands subcircuits before it reads .if in bench.inc.
.include cgm_start.inc
.include bench.inc
.end
