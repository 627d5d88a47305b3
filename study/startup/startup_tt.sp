constant-gm reference with start-up, typical corner
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsup=3.3 startup=1 tramp=10u
.include cgm_ref.inc
.include cgm_start.inc
.include bench.inc
.end
