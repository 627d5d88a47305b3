constant-gm reference with start-up, fast corner, 10 ns supply edge
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_typ
.temp -40
.param vsup=3.6 startup=1 tramp=10n
.include cgm_ref.inc
.include cgm_start.inc
.include bench.inc
.end
