square-law fit and untrimmed reference for the hand calculation
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include cgm_ref.inc
.temp 27

* 10u/1u devices in saturation
vdn dn 0 1.5
vgn gn 0 0
xmn dn gn 0 0 sg13_hv_nmos w=10u l=1u
vdp dp 0 -1.5
vgp gp 0 0
xmp dp gp 0 0 sg13_hv_pmos w=10u l=1u

* reference with the hand-calculated 2.0 kohm
vdd vdd 0 3.3
vm_r vdd vdd_r 0
xref vdd_r vdd vp vn cgm_ref rs_l=15.2u

.control
set num_threads=1

* fit sqrt(Id) between 1.0 V and 1.2 V of |Vgs|
dc vgn 0 1.6 0.01
let root=sqrt(-i(vdn))
meas dc r1 find root at=1.0
meas dc r2 find root at=1.2
let slope=(r2-r1)/0.2
let kpn=2*slope^2/10*1e6
let vtn=1.0-r1/slope
echo "RESULT nmos kp_uA/V2=$&kpn vth_V=$&vtn"

dc vgp 0 -1.6 -0.01
let root=sqrt(i(vdp))
meas dc r1 find root at=-1.0
meas dc r2 find root at=-1.2
let slope=(r2-r1)/0.2
let kpp=2*slope^2/10*1e6
let vtp=1.0-r1/slope
echo "RESULT pmos kp_uA/V2=$&kpp vth_V=$&vtp"

op
let ir=i(vm_r)*1e6
let rs=v(xref.src)/i(vm_r)
echo "RESULT untrimmed ir_uA=$&ir rs_ohm=$&rs vn_V=$&v(vn)"
.endc
.end
