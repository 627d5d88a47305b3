constant-gm reference with start-up, slow corner
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_typ
.temp 85
.param vsup=3.0 startup=1 tramp=10u
.include cgm_ref.inc
.include cgm_start.inc
.include bench.inc
.end
