# Large-signal study of the drive tile

This study looks for the drain load, the CG bypass, the mode codes, the CS
currents and the on levels that put every mode of the driver inside the
stack's window at typ, slow and fast. It starts from the schematic as built
for the compression and stress benches (80 ohm drain load per side, 1 pF CG
bypass, codes low=101, mid=110, full=111, on level from the replica), whose
figures are in doc/drive.rst.

## Hand calculation of the window

One side, full mode, at each mode's OCP1dB drive. Vsw is the drain's
fundamental amplitude, and the output match loses L between the drain and
the load (0.53 dB at 80 ohm, from `OutputMatch.network_loss_db`). For an
output power P into the 100 ohm differential load and a drain load R per side

    P_side = P / 2,    P_drain = P_side x 10^(L/10),    Vsw = sqrt(2 R P_drain)

For 12 dBm (15.85 mW) this gives Vsw = 1.20 V at 80 ohm, 1.00 V at 58 ohm,
0.93 V at 51 ohm and 0.88 V at 47 ohm.

The edges of the window, with the present schematic's figures at 80 ohm
(`python3 study/large_signal/window.py` on the stress run folders of
`taskset -c 0,1 signoff run signoff/drive.toml`, full mode, side P):

| Edge | Condition | typ | slow | fast |
|---|---|---|---|---|
| CG drain-source at the drain's crest | VDD + Vsw - Vmid(crest) <= 3.3 V | 3.3 + 1.61 - 1.43 = 3.48 | 3.0 + 1.36 - 1.46 = 2.90 | 3.6 + 1.91 - 1.40 = 4.11 |
| CS knee at the current peak | Vmid(trough) above the CS saturation voltage | 0.58 against 0.69 | 0.64 against 0.78 | 0.52 against 0.61 |
| CG knee at the drain's trough | VDD - Vsw - Vmid(trough) above about 0.5 V | 1.12 | 1.01 | 1.18 |
| CG gate-bulk | on level plus its RF swing <= 3.3 V | 2.63 | 2.75 | 2.53 |
| parked CG gate-drain, mid mode | VDD + Vsw(mid) - Vpark(crest) <= 3.3 V | 3.3 + 1.40 - 1.47 = 3.23 | 3.0 + 1.19 - 1.55 = 2.64 | 3.6 + 1.66 - 1.39 = 3.87 |
| CS drain-source | Vmid(crest) <= 3.3 V | 1.43 | 1.46 | 1.40 |

The CS saturation voltage is taken as 0.72 times the overdrive at the CS
gate's crest (1.60, 1.74 and 1.45 V), the ratio that the operating point of
one CS finger gives at each corner (threshold 0.64, 0.65 and 0.61 V). The
first row reads 3.48, 2.90 and 4.11 V against the bench's 3.444, 2.870 and
4.080 V. The drain's harmonics pull its crest 0.03 to 0.04 V under VDD + Vsw,
which is the difference. The CS knee is passed at every corner, so the CS
sets compression, and the stage compresses with more than 1 V left across
the CG at the drain's trough.

At fast Vsw is 1.91 V where 80 ohm and the measured 15.27 dBm give 1.74 V,
so the drain sees about 96 ohm there: the fast corner's cap_cmim and
inductor end capacitances detune the match, which was sized for the typical
drain admittance.

To first order the knee fixes the current amplitude at OCP1dB, I1 = Vsw / R:
19.9 mA at fast (with the 96 ohm seen there) and 17.0 mA at slow. Holding I1,
a load R' gives Vsw' = I1 R' and

    OCP1dB(R') = 2 x (I1^2 R' / 2) x 10^(-L(R')/10)

so 12 dBm at slow needs R' of at least 15.85 mW x 10^(L/10) / I1^2, about
59 ohm, and a CG peak of 3.3 V at fast needs 3.6 + I1 R' - 1.40 <= 3.3, so R'
of at most 55 ohm at the fast corner's detuned impedance (46 ohm if the match
held its nominal value). Before any sweep, no load closes both.

## Runs

Attempts 1 to 5 ran on commit 8e2257d, before the level ladder was drawn,
and `git checkout 8e2257d` gives back the tile and the scripts that made
them (attempt 5 used a study script, on_level.py, that the ladder replaced).
Each run is made by `sh study/large_signal/run.sh` (from the project's
root), which calls `ascstack sim drive --bench pcomp,stress --corners
slow,fast` with `--drain-load` and `--cg-bypass` for every pair, and
`python3 study/large_signal/table.py` prints one row per pair and corner.

### Attempt 1: drain load against the CG bypass

`sh study/large_signal/run.sh 1 6` ran pcomp and stress at slow and fast for
drain loads of 80, 58, 54, 51 and 47 ohm, each with a 1 pF and a 0.5 pF CG
bypass (`--drain-load`, `--cg-bypass`), codes and currents as built.
`--cg-bypass 1p` draws 25.765 um squares against the default's 25.8 um, so
its 80 ohm row differs from the signoff run by up to 0.006 dB.

| Load (ohm) | Bypass | OCP1dB full, slow (dBm) | Span, slow / fast (dB) | Vds peak, fast (V) | Vgd peak, fast (V) | Gain low, slow (dB) |
|---|---|---|---|---|---|---|
| 80 | 1 pF | 13.15 | 2.29 / 2.19 | 4.078 | 3.839 | 12.52 |
| 80 | 0.5 pF | 12.11 | 2.41 / 2.28 | 3.735 | 3.510 | 11.59 |
| 58 | 1 pF | 12.59 | 2.46 / 2.38 | 3.635 | 3.443 | 11.65 |
| 58 | 0.5 pF | 11.59 | 2.54 / 2.41 | 3.389 | 3.215 | 10.82 |
| 54 | 1 pF | 12.44 | 2.48 / 2.40 | 3.542 | 3.361 | 11.46 |
| 54 | 0.5 pF | 11.45 | 2.56 / 2.43 | 3.317 | 3.152 | 10.64 |
| 51 | 1 pF | 12.33 | 2.49 / 2.41 | 3.471 | 3.298 | 11.31 |
| 51 | 0.5 pF | 11.35 | 2.57 / 2.45 | 3.261 | 3.103 | 10.51 |
| 47 | 1 pF | 12.18 | 2.51 / 2.43 | 3.373 | 3.211 | 11.12 |
| 47 | 0.5 pF | 11.22 | 2.58 / 2.48 | 3.185 | 3.036 | 10.34 |

The hand calculation against the sweep at one point, fast and 58 ohm with
1 pF: holding I1 = 19.9 mA and the 96/80 detuning, Vsw' = 19.9 mA x 58 x 1.2
= 1.39 V and the CG peak 3.6 + 1.39 - 1.40 = 3.59 V, against 3.635 V from the
bench. At slow and 58 ohm the hand figure for OCP1dB is 11.9 dBm against the
bench's 12.59 dBm, because the knee current grows as the swing falls and the
CG keeps more headroom, so the hand calculation is pessimistic on OCP1dB by
about 0.7 dB and close on the CG peak.

No pair closes both ends. With 1 pF the CG peak at fast stays over 3.3 V down
to 47 ohm (3.373 V), and with 0.5 pF full-mode OCP1dB at slow falls under
12 dBm at every load under 80 ohm, while the gain falls by about 0.9 dB. The
span does not move with either lever (2.2 to 2.6 dB), so the load line and
the bypass are stress levers only, as the plan says.

### Attempt 2: a low mode that parks the largest cell

`sh study/large_signal/run.sh 2 6` ran pcomp, stress and sp at slow and fast
with low=011 (the 2- and 1-unit cells on, 3 CG units), mid and full as before,
at 51 and 47 ohm with a 1 pF bypass.

| Case | Corner | Span (dB) | OCP1dB full (dBm) | S21 min (dB) | Spread (dB) | Vds peak (V) | Parked current, low (uA) |
|---|---|---|---|---|---|---|---|
| 51 ohm | slow | 3.96 | 12.33 | 10.53 | 2.358 | 2.817 | 517 |
| 51 ohm | fast | 3.77 | 14.51 | 14.43 | 1.694 | 3.471 | 120 |
| 47 ohm | slow | 3.98 | 12.18 | 10.32 | 2.369 | 2.817 | 530 |
| 47 ohm | fast | 3.83 | 14.28 | 14.11 | 1.726 | 3.373 | 133 |

Three CG units carry the low-mode current peak, so low mode reaches the CS
knee sooner and its OCP1dB falls by 1.35 to 1.47 dB while full mode does not
move. This is the lever that moves the span, and it brings it to 3.8 to
4.0 dB. It costs gain in low mode, though, and the spread at slow goes past
2 dB (2.36 dB). The CG peak at fast is the same as in attempt 1, since full
mode is unchanged. Parking four units also lets them conduct at the drive:
0.5 mA at slow, 3 % of the low-mode current, against 37 to 72 uA with the
built codes.

### Attempt 3: a higher on level with a smaller bypass

`sh study/large_signal/run.sh 3 6` kept low=011 and 47 ohm, took the bypass
to 0.75 pF and drew the replica with 2 and then 1 CS fingers
(`--replica-fingers`), which raises the on and park levels so that OCP1dB at
slow comes back from the smaller bypass. `sh study/large_signal/run.sh typ 3`
ran the 2-finger case at typ.

| Replica fingers | Corner | Span (dB) | OCP1dB full (dBm) | S21 min (dB) | Spread (dB) | Vds (V) | Vgd (V) | Vgb (V) |
|---|---|---|---|---|---|---|---|---|
| 2 | typ | 3.72 | 13.73 | 12.27 | 1.884 | 2.835 | 2.834 | 2.835 |
| 2 | slow | 3.61 | 12.79 | 10.52 | 2.142 | 2.821 | 2.936 | 2.946 |
| 2 | fast | 3.54 | 14.78 | 14.09 | 1.645 | 3.265 | 3.136 | 2.747 |
| 1 | slow | 2.79 | 13.47 | 10.85 | 1.942 | 2.824 | 3.107 | 3.117 |
| 1 | fast | 3.19 | 15.86 | 14.30 | 1.571 | 3.215 | 3.122 | 2.901 |

With 2 fingers every stress row holds at all three corners (greatest 3.265 V,
the CG in full mode at fast) and full-mode OCP1dB is 12.79 dBm at slow, but
the span is 3.5 to 3.7 dB and the spread at slow 2.14 dB. The one on level
serves every mode, so raising it lifts low mode's OCP1dB as well as full's,
and with 1 finger the span falls to 2.8 dB while the CG gate-bulk at slow
climbs to 3.12 V.

### Attempt 4: more current in low mode

`sh study/large_signal/run.sh 4 6` took the 2-finger case of attempt 3 and
raised low mode's current from 0.78 to 0.84 and 0.9 of full mode's
(`--shares`).

| Low share | Corner | Span (dB) | Spread (dB) | S21 min (dB) | DC saving (%) |
|---|---|---|---|---|---|
| 0.78 | slow | 3.61 | 2.142 | 10.52 | 20.8 |
| 0.84 | slow | 3.36 | 1.964 | 10.74 | 16.1 |
| 0.84 | fast | 3.29 | 1.368 | 14.38 | 16.2 |
| 0.90 | slow | 3.12 | 1.813 | 10.93 | 11.3 |
| 0.90 | fast | 3.08 | 1.139 | 14.64 | 11.2 |

Going from 0.78 to 0.84 gives back 0.18 dB of spread at slow for 0.25 dB of
span. No share gives 4 dB of span with 2 dB of spread, and every step
takes DC saving further from its 30 % (R4-7).

### Attempt 5: a per-mode on level, emulated

The plan's remaining lever is an on level that low mode chooses for itself.
Before drawing its ladder, `python3 study/large_signal/on_level.py NAME STEP
JOBS -- OPTIONS` builds the tile with the given options and copies its
netlist with low mode's on and park levels lowered by STEP through two
behavioural sources. They are ideal and live only in that copy, which runs
through `ascstack sim drive --extracted`, so the benches are the project's
own. All cases below use 47 ohm, a 0.75 pF bypass and a 2-finger replica.

| Codes, low share | Step (V) | Corner | Span (dB) | Spread (dB) | S21 min (dB) | Vds (V) | Parked current, low (uA) |
|---|---|---|---|---|---|---|---|
| low=011, 0.84 | 0.1 | slow | 4.16 | 2.239 | 10.47 | 2.818 | 547 |
| low=011, 0.84 | 0.1 | fast | 4.30 | 1.561 | 14.18 | 3.268 | 129 |
| low=011, 0.84 | 0.2 | slow | 5.12 | 2.608 | 10.10 | 2.816 | 393 |
| low=011, 0.92 | 0.12 | slow | 4.00 | 2.134 | 10.62 | 2.818 | 582 |
| low=101, 0.78 | 0.2 | slow | 3.88 | 1.904 | 10.75 | 2.814 | 47 |
| low=101, 0.78 | 0.2 | fast | 4.25 | 1.804 | 13.93 | 3.268 | 8 |
| low=101, 0.78 | 0.3 | slow | 4.77 | 2.168 | 10.49 | 2.814 | 24 |
| low=101, 0.78 | 0.23 | typ | 4.39 | 1.925 | 12.22 | 2.832 | 16 |
| low=101, 0.78 | 0.23 | slow | 4.12 | 1.975 | 10.68 | 2.814 | 40 |
| low=101, 0.78 | 0.23 | fast | 4.57 | 1.862 | 13.87 | 3.268 | 5 |

The low-mode on level buys about 0.9 dB of span for each 0.1 V at a cost of
0.2 to 0.3 dB of low-mode gain, about three times the span that the current
gives for the same gain. With the built codes (low=101) and a 0.23 V step
every binding row holds at typ, slow and fast on this emulation: span 4.12 dB
at least, spread 1.975 dB at most, S21 10.68 dB at least, mu 1.013 at least,
full-mode OCP1dB 12.79 dBm at least and the four stress peaks 3.268 V at
most. The spread at slow has 25 mdB of margin, less than the three mismatch
samples of doc/drive.rst moved the span. Parking the 4-unit cell (low=011) is
not needed and costs spread and parked current. The DC saving stays near
21 %.

## The level ladder

The emulation points at an on level that low mode chooses for itself, and
the tile now draws it. An rppd ladder (140 kohm, 0.5 um wide) hangs across
the replica's CG, from its gate (vrep) down to its mid node, so every tap is
a fixed fraction of the replica's CG gate-source voltage. That voltage is the
CG's Vt plus its overdrive, and it tracks the CS knee over process and
temperature, where the constant-gm current times an rppd would not (R4-2).
From the top the taps are

| Tap | Share of vrep - vmid_replica | Level |
|---|---|---|
| vrep | 0 | on level, full and mid mode |
| von_low | low step (0.18) under vrep | on level, low mode |
| vpark_rest | park ratio (0.32) over vmid_replica | park level, mid mode |
| vpark_low | 0.32 - 0.18 = 0.14 over vmid_replica | park level, low mode |

EN2 is off in low mode alone with the built codes, so its inverted enable
and a second inverter on the internal rail drive two PMOS switches (on level,
well on vrep) and two NMOS switches (park level). The sizing finds the enable
that singles out low mode from the codes and refuses codes that have none.
The park level thus moves with low mode's mid node, and the earlier park
step (an eighth of I_REF through 37.9 kohm) is gone.

With two replica fingers, vrep - vmid_replica is about 1.40, 1.50 and 1.30 V
at typ, slow and fast, so a low step of 0.164 lowers low mode's levels by
0.23, 0.25 and 0.21 V. That is the emulation's 0.23 V at typ, with slightly
more at slow and less at fast. `tests/test_drive_levels.py` runs the op
bench at typ, slow, fast and the six crossings of the plan (`CROSSINGS` in
`src/ascstack/block/drive.py`) and holds each tap at its share within 0.01,
the CS's drain 0.1 V or more over its saturation voltage in every mode (the
op bench prints `<mode>_cs_headroom_v`, the mid node minus the PSP model's
vdss of one CS finger), the on level under 3.0 V, and the parked gates'
gate-source voltage at least 0.25 V under the on gates'.

### Attempt 6: the ladder at 47 and 51 ohm

`sh study/large_signal/run.sh 6 6` ran pcomp, stress and sp at typ, slow and
fast with a 2-finger replica and a low step of 0.164, at 47 ohm with 0.75 pF
and at 51 ohm with 0.75 and 0.6 pF, codes and shares as built (low share
0.78).

| Load, bypass | Corner | Span (dB) | Spread (dB) | S21 min (dB) | OCP1dB full (dBm) | Vds (V) | Vgd (V) | Vgb (V) | mu |
|---|---|---|---|---|---|---|---|---|---|
| 47 ohm, 0.75 pF | typ | 4.26 | 1.920 | 12.22 | 13.68 | 2.835 | 2.832 | 2.832 | 1.015 |
| 47 ohm, 0.75 pF | slow | 4.17 | 2.012 | 10.63 | 12.74 | 2.816 | 2.919 | 2.931 | 1.018 |
| 47 ohm, 0.75 pF | fast | 4.23 | 1.825 | 13.90 | 14.75 | 3.269 | 3.148 | 2.744 | 1.013 |
| 51 ohm, 0.75 pF | typ | 4.24 | 1.921 | 12.44 | 13.85 | 2.855 | 2.831 | 2.832 | 1.002 |
| 51 ohm, 0.75 pF | slow | 4.16 | 2.015 | 10.81 | 12.88 | 2.815 | 2.925 | 2.936 | 1.002 |
| 51 ohm, 0.75 pF | fast | 4.22 | 1.826 | 14.18 | 14.96 | 3.369 | 3.236 | 2.743 | 1.002 |
| 51 ohm, 0.6 pF | typ | 4.28 | 1.958 | 12.18 | 13.53 | 2.837 | 2.834 | 2.843 | 1.002 |
| 51 ohm, 0.6 pF | slow | 4.23 | 2.053 | 10.54 | 12.60 | 2.817 | 2.960 | 2.973 | 1.002 |
| 51 ohm, 0.6 pF | fast | 4.24 | 1.861 | 13.92 | 14.57 | 3.294 | 3.170 | 2.745 | 1.002 |

The drawn ladder gives what the emulation gave: 4.2 to 4.3 dB of span at
every corner. The span barely moves with the load or the bypass, so the
ladder is the span's lever and the load line and bypass stay the stress
levers. Two rows are left. The spread at slow is 2.01 to 2.05 dB, because
the ratio takes 0.25 V at slow against the emulation's 0.23 V, and a
smaller bypass adds to it. At 51 ohm the fast CG peak needs a bypass under
0.6 pF. The 47 ohm case holds stress, but its 8.8 pF series capacitors
(6140 um2 each as `ascstack prim cmim --c 8.816p --split 4` draws them)
break the area row.

### Attempt 7: low-mode current for the spread, at 51 ohm

Attempts 4 and 5 give the two slopes at slow. A share of low-mode current
returns about 3 dB of spread per unit share and costs 4.2 dB of span, and
the on level costs about 2.5 dB of spread per volt and gives 9 dB of span.
Holding the span while taking 0.1 dB of spread then needs 0.055 more share
and 0.026 V more step (0.017 of the ratio). `sh study/large_signal/run.sh 7 6`
ran low share 0.84 with a step of 0.18 or 0.17 at 51 ohm, against a 0.55 or
0.5 pF bypass.

| Bypass, step | Corner | Span (dB) | Spread (dB) | S21 min (dB) | OCP1dB full (dBm) | Vds (V) | Vgd (V) | Vgb (V) | DC saving (%) |
|---|---|---|---|---|---|---|---|---|---|
| 0.55 pF, 0.18 | typ | 4.22 | 1.798 | 12.28 | 13.43 | 2.837 | 2.853 | 2.863 | 16.8 |
| 0.55 pF, 0.18 | slow | 4.18 | 1.943 | 10.61 | 12.54 | 2.818 | 2.982 | 2.996 | 16.7 |
| 0.55 pF, 0.18 | fast | 4.18 | 1.645 | 14.06 | 14.42 | 3.266 | 3.145 | 2.745 | 16.8 |
| 0.55 pF, 0.17 | typ | 4.10 | 1.762 | 12.31 | 13.43 | 2.837 | 2.853 | 2.863 | 16.7 |
| 0.55 pF, 0.17 | slow | 4.06 | 1.901 | 10.65 | 12.54 | 2.818 | 2.982 | 2.996 | 16.5 |
| 0.55 pF, 0.17 | fast | 4.05 | 1.617 | 14.09 | 14.42 | 3.266 | 3.145 | 2.745 | 16.7 |
| 0.5 pF, 0.18 | typ | 4.25 | 1.813 | 12.16 | 13.28 | 2.838 | 2.868 | 2.878 | 16.8 |
| 0.5 pF, 0.18 | slow | 4.21 | 1.960 | 10.48 | 12.41 | 2.818 | 2.997 | 3.011 | 16.7 |
| 0.5 pF, 0.18 | fast | 4.18 | 1.660 | 13.94 | 14.24 | 3.234 | 3.116 | 2.746 | 16.8 |

The slopes held. Against the 0.6 pF case of attempt 6, 0.06 more share and
0.016 more step took the spread at slow from 2.05 dB to 1.94 dB (0.55 pF) and
1.96 dB (0.5 pF), while the span stayed at 4.2 dB. Every binding
row now holds at every corner in all three cases, and the DC saving falls
from 21 % to 17 % (R4-7).

## The chosen point

The tile is drawn at 51 ohm, a 0.5 pF CG bypass, a 2-finger replica, a low
step of 0.18 and a low share of 0.84 (the defaults of `ascstack block
drive`). Of the three cases of attempt 7 it leaves the most margin on the
CG peak at fast (66 mV, against 34 mV with 0.55 pF), the row that guards the
devices' own rating. It pays with the least S21 (10.48 dB at slow), which
the input stage gives back, and with 17 mdB of spread against the 0.55 pF
case. A 0.17 step would leave more spread margin but only 0.05 dB of span.

## The input stage

The levers above spend gain, and the plan takes it back from the input match. `study/input_stage` ran that study on the attempt 6
design (51 ohm, 0.75 pF, step 0.164). Its input match already lost within
0.03 dB of the least that two Q-15 spirals give for the pin (3.22 dB against
3.196 dB), and the gain came instead from a 10 kohm gate feed and four
coupling units: 0.95 to 1.15 dB of S21 at 2.45 GHz. Full mode gained about
0.13 dB more than low mode, though, and the spread at slow, with 40 mdB of
margin at the chosen point, cannot carry that. More low-mode current could
buy it back (attempt 7's slope gives 0.07 more share, with the DC saving
falling to about 10 %), so the trade is S21 margin against DC saving.
We keep the 1 kohm feed and two coupling units, because S21 already clears
its row by 0.4 dB at slow, and take only the study's 3 kohm load shunt, which
lifts mu at 0.1 GHz from 1.002 to about 1.03 for 0.08 dB of S21 and of
OCP1dB.

## Sign-off of the chosen point

`taskset -c 0-3 signoff run signoff/drive.toml` on the schematic with these
defaults (the chosen point and the 3 kohm load shunt) passes every binding
row at typ, slow and fast and over the 40 samples.

| Row | Limit | Worst | Where |
|---|---|---|---|
| ocp1db_full | at least 12 dBm | 12.36 dBm | slow |
| ocp1db_span | at least 4 dB | 4.16 dB | fast (4.20 at slow, 4.24 at typ) |
| s21_min | at least 10 dB | 10.51 dB | slow, low mode |
| s21_spread | at most 2 dB | 1.945 dB | slow |
| s21_spread_mismatch | at most 2 dB | 1.831 dB | typ, sample 15 |
| mu_min | at least 1 | 1.032 | slow, 0.1 GHz |
| stress_vgs | at most 3.3 V | 2.834 V | typ, the select inverter |
| stress_vgd | at most 3.3 V | 3.135 V | fast, mid mode, the parked CG1 gate |
| stress_vgb | at most 3.3 V | 3.012 V | slow, full mode, a CG4 gate |
| stress_vds | at most 3.3 V | 3.254 V | fast, full mode, the CG |

The stretch rows miss: pae_full is 11.0 % at slow and dc_saving 16.7 %. The
same run gave the rows of our own as met (parked_fraction 8.1e-07,
dc_terminal_max 2.878 V, power_up 1.0003 to 1.0072). The narrowest margins
are the spread at slow (55 mdB), the CG peak at fast (46 mV) and the span at
fast (0.16 dB). The area budget is the cost: the series capacitors of the
51 ohm match put it 3.4 % over its row (doc/budget.rst).
