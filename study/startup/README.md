# Constant-gm reference start-up

The reference is a beta multiplier. A pair of `sg13_hv_pmos` devices (`xmp_r` diode, `xmp_d` mirror, w=32u l=1u ng=4) sits over a pair of `sg13_hv_nmos` devices: `xmn_d` (diode, w=12u l=1u ng=2) and `xmn_w` (K=4 times wider, w=48u l=1u ng=8), with one `rppd` (w=2u l=13.4u, 1.77 kΩ) in the source of `xmn_w` (`cgm_ref.inc`). Both lengths are above the rated minimum (0.6 µm NMOS, 0.5 µm PMOS, SG13G2 Process Specification, sections 2.4 and 2.5). The start-up (`cgm_start.inc`) is three NMOS and one PMOS, all hv:

| Device | Size | Job |
|---|---|---|
| `xms_load` PMOS | w=0.5u l=20u, gate on vn | weak pull-up of node x, about 1 µA |
| `xms_drop` NMOS diode | w=2u l=1u | holds x near 0.7 V once running |
| `xms_sense` NMOS | w=2u l=1u, gate on vn | pulls x down when vn comes up |
| `xms_kick` NMOS | w=2u l=1u, vp to vn, gate on x | pulls vp down and charges vn while x is high |

With the reference off, vn is at 0 V, so x goes to VDD and the kick device sinks current from vp into vn. Once vn reaches a normal Vgs, the sense device takes x down to about 0.7 V. The kick device then sees x − vn ≈ −0.3 V and is off. What is left is the load current to ground. The load gate is on vn instead of ground and `xms_drop` keeps x above ground, so the load stays under the 3.3 V rating at 3.6 V. A first draft without `xms_drop` left x near ground. That put about 3.59 V across the load's drain and source in the 3.6 V operating point (an earlier version of these decks, not kept).

## Hand calculation

We fitted the square law to 10u/1u devices at tt, 27 °C, |Vds| = 1.5 V (`hand_calc.sp`): k'n = 111.5 µA/V², Vtn = 0.63 V, k'p = 28.2 µA/V², |Vtp| = 0.62 V. With K = 4 and (W/L) = 12 for `xmn_d`, 100 µA gives Vov = √(2I/(k'n·12)) = 0.39 V, and R = Vov(1 − 1/√K)/I = 1.93 kΩ. We rounded this to 2.0 kΩ (l=15.2u: 260 Ω/sq × 15.2/2.006 plus 2 × 17.5 Ω contact). For the PMOS pair, w/l = 32 gives |Vov| = 0.47 V. For the load, ½·k'p·(0.5/20)·(3.3 − 1.0 − 0.62)² ≈ 1 µA.

The square law predicts 93 µA at 2.0 kΩ. The `hand_calc.sp` operating point gives 77.9 µA (R measured 1999 Ω). We did not split up that gap. Body effect on `xmn_w`, whose source sits 0.16 V above the substrate, is the usual suspect. R was then shortened once, by √(77.9/100), to 1.77 kΩ (l=13.4u), and no further trim was made. That gives 94.9 µA at tt.

## What was run

`sh run.sh` runs every deck with ngspice 45 and the kit's `.spiceinit`, each in its own folder under /tmp, with one thread. It then runs `stress.py` on the node dumps. The whole set takes about 25 s. Every start-up deck includes `bench.inc`, which contains the following runs:

- The ramp run takes VDD from 0 to vsup in 10 µs (10 ns in `startup_ff_edge.sp`) with `tran 10n 20u uic`, and vp, vn and the `xmn_w` source are set to 0 V by `.ic`.
- The op run is an `.op` at vsup.
- The held run has VDD at vsup from t=0. The zero-current state (vp = VDD, vn = 0) is forced through `.ic` for the initial point and then released (`tran 10n 20m 0 1u`).
- The rating check runs `.op` at 3.6 V for −40, 27 and 85 °C at the deck's model corner. It is done in the start-up decks only.

Branch currents come from 0 V meters in the supply leads of `xmp_r` (ir), `xmp_d` (id) and the start-up (is).

| Deck | Corner | Ramp end ir (µA) | .op ir (µA) | .op id (µA) | 50 µA reached at | Start-up is (µA) | Held run |
|---|---|---|---|---|---|---|---|
| `plain_tt.sp` | tt, res_typ, 3.3 V, 27 °C | 94.93 | 94.93 | 95.77 | 7.35 µs, VDD 2.43 V | – | 0.0 µA at 20 µs, leaves zero at 4.6 ms |
| `plain_ff.sp` | ff, res_bcs, 3.6 V, −40 °C | 95.66 | 95.66 | 96.79 | 7.63 µs, VDD 2.75 V | – | 0.0 µA at 20 µs, leaves zero at 1.3 ms |
| `startup_tt.sp` | tt, res_typ, 3.3 V, 27 °C | 94.93 | 94.93 | 95.77 | 4.00 µs, VDD 1.32 V | 0.95 | 95.4 µA at 1 µs |
| `startup_ss.sp` | ss, res_wcs, 3.0 V, 85 °C | 95.10 | 95.10 | 95.69 | 4.25 µs, VDD 1.28 V | 0.47 | 95.1 µA at 1 µs |
| `startup_ff.sp` | ff, res_bcs, 3.6 V, −40 °C | 95.66 | 95.66 | 96.79 | 3.74 µs, VDD 1.35 V | 1.83 | 98.5 µA at 1 µs, 95.66 at 20 µs |
| `startup_ff_edge.sp` | as ff, 10 ns edge | 95.66 | 95.66 | 96.79 | 9.5 ns, VDD 3.41 V | 1.81 | as ff |

In every deck the ramp ends at the `.op` current to the printed digits. In the running state the kick device carries less than 1 fA (`kick_uA` in the logs). The start-up costs 0.5 % to 1.9 % of one branch.

## Ratings at 3.6 V

`stress.py` takes |Vgs|, |Vgd|, |Vgb| and |Vds| of each hv device from the node dumps. At the 3.6 V operating point (tt, ss and ff, each at −40, 27 and 85 °C) and during the 10 µs ramp to 3.6 V at ff, no device goes above 3.3 V. The highest values are on `xms_load` (|Vds| 2.99 V, ff op) and `xmp_d` (|Vds| 2.64 V, ff op and ramp). The following cases do exceed the rating:

- In the zero-current state itself, `xmp_d` and `xmn_w` have |Vgd| = VDD (3.6 V) and `xms_load` has |Vgs| = VDD. Without start-up the reference can sit in this state for milliseconds. With start-up it leaves the state within 1 ns of release.
- When the held state is released, x is kicked to 4.5 V for under 1 ns (`xms_kick` and `xms_drop` |Vgb|). This comes from releasing forced nodes in a single step. The ramps do not show it.
- With a 10 ns supply edge at ff, x is pulled to −0.86 V. `xms_load` reaches |Vds| = 4.46 V for 10.7 ns and `xms_kick` reaches |Vgd| = 3.51 V for 3.4 ns.

## Not shown

- Corner crossings other than the three listed, such as ss at 3.6 V and −40 °C in a ramp or mixed MOS and resistor corners, were not run. Mismatch, layout parasitics, supply ramps between 10 ns and 10 µs or slower than 10 µs, and supply dips with restart were not run either.
- The plain loop started in the 10 µs ramp at both corners because vp starts at 0 V. In this model, vp does not follow VDD. With more vp-to-VDD coupling in layout, the plain loop could still hang, and nothing here rules that out.
- Loop stability of the reference, the rppd ratings and the temperature dependence of the 3.3 V limit (which the Process Specification gives at 27 °C) were not checked.

## Conclusion

The zero-current state is real. Held there at full supply, the plain reference draws nothing for milliseconds and leaves only by leakage (4.6 ms at tt, 1.3 ms at ff and −40 °C). With the start-up, the ramp from discharged nodes ends at the `.op` current at tt, ss and ff, and so does the held state. The loop starts with VDD near 1.3 V, and the start-up then draws 0.5 µA to 1.8 µA. In DC at 3.6 V, every hv device stays under 3.3 V. A supply edge as fast as 10 ns still overstresses the start-up load for about 10 ns.
