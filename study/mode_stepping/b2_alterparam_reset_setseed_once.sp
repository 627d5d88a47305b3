mode stepping B2: alterparam then reset, seed given once by setseed 7
* mismatch: kit corner library section mos_tt_mismatch (mm_ok=1 is the device default)
.lib cornerMOShv.lib mos_tt_mismatch
* no .options seed: seeded once by setseed in .control
.param en1=3.3 en2=3.3 en3=3.3
* three sg13_hv_nmos, l=0.6u, each switched on by its own enable source at its gate
vd1 d1 0 1.0
vd2 d2 0 1.0
vd3 d3 0 1.0
ven1 g1 0 {en1}
ven2 g2 0 {en2}
ven3 g3 0 {en3}
xm1 d1 g1 0 0 sg13_hv_nmos w=1u l=0.6u
xm2 d2 g2 0 0 sg13_hv_nmos w=1u l=0.6u
xm3 d3 g3 0 0 sg13_hv_nmos w=1u l=0.6u
.control
set way=B2
setseed 7
reset
set mode=full
op
let id1=-i(vd1)*1e6
let id2=-i(vd2)*1e6
let id3=-i(vd3)*1e6
let dv1=@n.xm1.nsg13_hv_nmos[delvto]*1e3
let dv2=@n.xm2.nsg13_hv_nmos[delvto]*1e3
let dv3=@n.xm3.nsg13_hv_nmos[delvto]*1e3
let fu1=@n.xm1.nsg13_hv_nmos[factuo]
echo "RESULT $way $mode en1=$&v(g1) en2=$&v(g2) en3=$&v(g3) id1_uA=$&id1 id2_uA=$&id2 id3_uA=$&id3 delvto1_mV=$&dv1 delvto2_mV=$&dv2 delvto3_mV=$&dv3 factuo1=$&fu1"
alterparam en3=0
reset
set mode=mid
op
let id1=-i(vd1)*1e6
let id2=-i(vd2)*1e6
let id3=-i(vd3)*1e6
let dv1=@n.xm1.nsg13_hv_nmos[delvto]*1e3
let dv2=@n.xm2.nsg13_hv_nmos[delvto]*1e3
let dv3=@n.xm3.nsg13_hv_nmos[delvto]*1e3
let fu1=@n.xm1.nsg13_hv_nmos[factuo]
echo "RESULT $way $mode en1=$&v(g1) en2=$&v(g2) en3=$&v(g3) id1_uA=$&id1 id2_uA=$&id2 id3_uA=$&id3 delvto1_mV=$&dv1 delvto2_mV=$&dv2 delvto3_mV=$&dv3 factuo1=$&fu1"
alterparam en2=0
reset
set mode=low
op
let id1=-i(vd1)*1e6
let id2=-i(vd2)*1e6
let id3=-i(vd3)*1e6
let dv1=@n.xm1.nsg13_hv_nmos[delvto]*1e3
let dv2=@n.xm2.nsg13_hv_nmos[delvto]*1e3
let dv3=@n.xm3.nsg13_hv_nmos[delvto]*1e3
let fu1=@n.xm1.nsg13_hv_nmos[factuo]
echo "RESULT $way $mode en1=$&v(g1) en2=$&v(g2) en3=$&v(g3) id1_uA=$&id1 id2_uA=$&id2 id3_uA=$&id3 delvto1_mV=$&dv1 delvto2_mV=$&dv2 delvto3_mV=$&dv3 factuo1=$&fu1"
.endc
.end
