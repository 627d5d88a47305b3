* cascode_dc: DC characterisation of the stacked pair cascode_10f
Vcs gcs 0 1.2
Vcg gcg 0 2.4
Vd d 0 {vdd}
Xdut d gcg gcs 0 0 cascode_10f

.control
set num_threads=1

* each op opens a new plot, so the currents are carried in variables
op
let current = -i(Vd)
set id_top = "$&current"
let supply = v(d)
set vtop = "$&supply"
let vlow = supply - 0.5
alter Vd dc = $&vlow
op
let current = -i(Vd)
set id_low = "$&current"
alter Vd dc = $vtop
alter Vcs dc = 1.21
op
let id_gm = -i(Vd)

let gm = (id_gm - $id_top) / 0.01
let rout = 0.5 / ($id_top - $id_low)
let id_ma = $id_top * 1e3
let gm_ms = gm * 1e3
let rout_kohm = rout / 1e3
let gain_db = 20 * log10(gm * rout)
echo "id_ma = $&id_ma"
echo "gm_ms = $&gm_ms"
echo "rout_kohm = $&rout_kohm"
echo "gain_db = $&gain_db"
.endc
.end
