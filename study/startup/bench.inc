* supply and branch meters
.param held=0
vdd vdd 0 dc {vsup} pwl(0 {held*vsup} {tramp} {vsup} 20u {vsup})
vm_r vdd vdd_r 0
vm_d vdd vdd_d 0
vm_s vdd vdd_s 0

xref vdd_r vdd_d vp vn cgm_ref
.if (startup == 1)
xstart vdd_s vp vn cgm_start
.endif

* held=0: discharged nodes for the uic ramp
* held=1: the zero-current state at full supply, forced for the initial op and then released
.ic v(vp)={held*vsup} v(vn)=0 v(xref.src)=0
.csparam startup={startup}

.control
set num_threads=1

* ramp from discharged nodes
tran 10n 20u uic
let ir=i(vm_r)*1e6
let id=i(vm_d)*1e6
let is=i(vm_s)*1e6
let t_run=-1
let vdd_run=-1
meas tran ir_end find ir at=20u
meas tran id_end find id at=20u
meas tran is_end find is at=20u
meas tran t_run when ir=50 cross=1
meas tran vdd_run find v(vdd) when ir=50 cross=1
echo "RESULT ramp ir_uA=$&ir_end id_uA=$&id_end start_uA=$&is_end t50_s=$&t_run vdd50_V=$&vdd_run"
if startup = 1
  wrdata ramp_nodes.txt v(vdd) v(vp) v(vn) v(xref.src) v(xstart.x) v(xstart.y)
end

* operating point
op
let ir=i(vm_r)*1e6
let id=i(vm_d)*1e6
let is=i(vm_s)*1e6
echo "RESULT op ir_uA=$&ir id_uA=$&id start_uA=$&is vp_V=$&v(vp) vn_V=$&v(vn) vs_V=$&v(xref.src)"
let rs=v(xref.src)/i(vm_r)
echo "RESULT op rs_ohm=$&rs"
if startup = 1
  let ikick=@n.xstart.xms_kick.nsg13_hv_nmos[ids]*1e6
  echo "RESULT op kick_uA=$&ikick x_V=$&v(xstart.x)"
end

* zero-current state at full supply
alterparam held=1
reset
tran 10n 20m 0 1u
let ir=i(vm_r)*1e6
let t_run=-1
meas tran ir_1u find ir at=1u
meas tran ir_20u find ir at=20u
meas tran ir_end find ir at=20m
meas tran t_run when ir=50 cross=1
echo "RESULT held ir1u_uA=$&ir_1u ir20u_uA=$&ir_20u ir20m_uA=$&ir_end t50_s=$&t_run"
if startup = 1
  wrdata held_nodes.txt v(vdd) v(vp) v(vn) v(xref.src) v(xstart.x) v(xstart.y)
end

* rating check at the top of the supply range
if startup = 1
  alterparam held=0
  alterparam vsup=3.6
  reset
  foreach tc -40 27 85
    option temp=$tc
    op
    wrdata op3v6_{$tc}.txt v(vdd) v(vp) v(vn) v(xref.src) v(xstart.x) v(xstart.y)
  end
end
.endc
