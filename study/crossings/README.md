# Crossings study of the drive tile

The locked corners pair ss with 85 C and ff with -40 C, so they never see a
fast process hot, a slow process cold, or 3.6 V at 85 C. This study runs
every bench at the eight crossings of the operating range that the plan
names (`CROSSINGS` in `src/ascstack/block/drive.py`), finds the rows that
miss there, and changes the schematic until every row holds at the three
locked corners and the eight crossings together. doc/crossings.rst holds the
tables of the chosen point.

| Crossing | Process | Passives | VDD (V) | Temp (C) |
|---|---|---|---|---|
| ss_cold | ss | wcs | 3.0 | -40 |
| ff_hot_low | ff | bcs | 3.0 | 85 |
| ss_hot_high | ss | wcs | 3.6 | 85 |
| ff_hot_high | ff | bcs | 3.6 | 85 |
| least_current | ff | wcs | 3.0 | -40 |
| most_current | ss | bcs | 3.6 | 85 |
| tt_hot_low | tt | typ | 3.0 | 85 |
| tt_hot_high | tt | typ | 3.6 | 85 |

## Hand calculation: why the spread grows when hot

The constant-gm reference fixes the gm of its own devices at about 1/R, and
the mirrors carry that over to the CS, so gm_CS goes as 1/R and the CS
current as 1/(mu Cox R^2). The CS overdrive, and with it the saturation
voltage, goes as I/gm, that is as 1/(mu Cox R). Mobility falls with
temperature (about T^-1.5, so 0.77 times from 27 C to 85 C), and the CS
needs more saturation voltage when hot, in every mode.

The mid node does not follow. Low mode's on level is the replica's gate less
0.18 of the replica CG's gate-source voltage, and the mid node sits one CG
gate-source voltage (at low mode's higher CG current density) under it. Both
gate-source voltages grow with the overdrive and shrink with the threshold,
which falls about 1 mV/K, so the mid node moves little. The op bench of
attempt 1 reads low mode's mid node at 0.793 V at typ and 0.798 V at
ff_hot_high.

So low mode's CS headroom (mid node minus the saturation voltage) closes
when hot. At typ the op bench gives a low-mode saturation voltage of
0.793 - 0.363 = 0.431 V at 18.80 mA. At ff_hot_high the mode runs 25.70 mA
(1.367 times), and R is 234/260 of typ with bcs passives, times 1.011 for
the rppd's temperature terms at 85 C, so gm is 1/0.910 = 1.099 times typ's.
The saturation voltage scales as I/gm:

    Vdsat(ff_hot_high) = 0.431 x 1.367 / 1.099 = 0.536 V
    headroom           = 0.798 - 0.536 = 0.262 V

The op bench reads 0.255 V. Full mode runs on a mid node 0.30 V higher
(1.135 V there) and keeps 0.552 V of headroom, so only low mode's CS nears
its knee. Its output resistance falls there, and low mode loses gain that
full mode keeps: from typ to ff_hot_high the sp bench of attempt 1 gives
low mode 12.17 to 11.53 dB (-0.64) and full mode 13.97 to 13.74 dB (-0.23),
so the spread grows by 0.41 dB, from 1.80 to 2.21 dB. The same happens at
ff_hot_low (2.16 dB) and at typical process when hot (2.04 and 2.08 dB).
At -40 C the current falls and the headroom opens, which is why the locked
fast corner reads only 1.64 dB.

## Runs

Every run is `sh study/crossings/run.sh ATTEMPT JOBS` from the project's
root, with the case's options on the `ascstack sim drive` line in run.sh.
Each case lands in `build/study/crossings/CASE`, and
`python3 study/crossings/table.py FOLDER ...` prints its rows per corner.
Figures below are nominal runs (no mismatch) at the three locked corners and
the eight crossings unless a case names fewer corners.

### Attempt 1: the landed schematic (`run.sh 1`)

The schematic of the large-signal study (no trim, low step 0.18, 0.5 pF CG
bypass, 51 ohm drain load). Attempt 1 ran the compression sweep with the
-10 dBm level that was dropped later. It misses four rows at the crossings:

| Row | Where | Figure | Limit |
|---|---|---|---|
| s21_spread | ff_hot_high, ff_hot_low, tt_hot_high, tt_hot_low | 2.205, 2.163, 2.080, 2.042 dB | at most 2 |
| ocp1db_span | ss_cold | 3.873 dB | at least 4 |
| stress_vgb | most_current, full mode, a CG4 finger of side N | 3.396 V | at most 3.3 |
| stress_vgd | most_current, full mode, the PMOS CG4 switch of side N, gate at 0 V, drain on cg4_n | 3.382 V | at most 3.3 |

Both stress misses are the CG4 gate's crest at most_current, where ss, hot,
high current and bcs passives lift full mode's on level to 2.91 V (2.70 V at
ss_hot_high with wcs passives) and the gate swings 0.49 V over it. The
power-up bench ends every crossing's reference current at its live operating
point (ratio 0.9998 to 1.0000), but its held case at ss_cold was not dead at
its release: the first point took more Newton iterations than ngspice's
default, and after gmin and source stepping failed the transient op let VP
settle at its live 1.90 V. `.option itl1=1000` in the bench mends that.
The reference itself ends at 0.71 (least_current) to 1.45 (most_current)
times the sizing current, as a constant-gm current must, so the power-up row
now holds the end current against the live operating point at the run's
corner, and the bench still prints the ratio to the sizing current.

### Attempt 2: the full-mode input trim (`run.sh 2`)

An `rppd` and an `sg13_hv_nmos` switch (40/0.6 um, four fingers) per side
from the CS gate to the bias node, the switch's gate on `full_on`, which a
NOR of `en1_b` and `en2_b` on the internal rail drives high in full mode
alone. The switch sits at the gate and the resistor at the bias node: with
the resistor at the gate the off switch's capacitance still loaded the gate
through it in low mode (low mode's S21 fell 0.03 to 0.1 dB with the trim off)
and the on switch took only 0.3 dB off full mode. That first drawing was run
from a copy of the template during the study and is not kept in run.sh. At the gate the switch's
own channel capacitance, present only when it is on, detunes the input match
in full mode, and that takes as much gain again as the resistor. The switch
reads 154 ohm on at typ. The deck of `tests/test_input_capacitance.py` at
typ reads the gate capacitance of one side as 1851 fF in full mode against
1723 fF without the trim, and 1777 against 1760 fF in low mode.

| Trim | Spread at slow | fast | ff_hot_high | ff_hot_low | tt_hot_high | s21_min (slow) |
|---|---|---|---|---|---|---|
| none (attempt 1) | 1.945 | 1.645 | 2.205 | 2.163 | 2.080 | 10.506 |
| 2.2 kohm | 1.171 | 0.999 | 1.609 | 1.575 | 1.373 | 10.463 |
| 1.5 kohm | 1.119 | 0.911 | 1.555 | 1.522 | 1.315 | 10.463 |
| 1 kohm | 1.041 | 0.781 | 1.476 | 1.443 | 1.229 | 10.463 |

The trim takes 0.65 to 0.83 dB off the spread at every corner, and the
resistor sets only a tenth of that. The off switch costs low mode 0.04 dB at
slow. Unlike the ideal resistor of the plan's outside run, the drawn trim
also raised full-mode OCP1dB (`trim1.5k_pcomp`, 1.5 kohm, step 0.18): 13.02
against 12.36 dBm at slow and 14.36 against 14.19 dBm at fast, with the span
at 4.86 and 4.34 dB. The gain falls smoothly with drive and shows no
expansion. We take it that the lower input Q leaves less room for the CS
gate's growing capacitance near the knee to detune the match, but the
mechanism was not isolated. The higher OCP1dB raises every stress peak that
is read at the OCP1dB drive.

### Attempt 3: the trim's margin given to the span (`run.sh 3`)

1.5 kohm with the low step raised. The slopes: each 0.01 of low step took
about 0.07 dB of spread and 0.05 dB of low-mode S21 at slow, and gave about
0.13 dB of span.

| Low step | ff_hot_high spread | s21_min (slow) | span ss_cold | span fast | stress_vgb most_current | stress_vds fast |
|---|---|---|---|---|---|---|
| 0.20 | 1.689 | 10.371 | 4.545 | 4.596 | 3.411 | 3.271 |
| 0.22 | 1.834 | 10.272 | | | | |

With the trim and a step of 0.20 every row holds at every corner and crossing
except the two stress rows at most_current (3.411 and 3.396 V), and the
fast CG drain-source peak came within 29 mV of its row.

### Attempt 4: levers on the CG gate's crest at most_current (`run.sh 4`)

Trim 1.5 kohm, step 0.20, at fast, most_current, slow, ss_cold and
ff_hot_low, one lever at a time:

| Case | stress_vgb most_current | stress_vds fast | Cost |
|---|---|---|---|
| CG bypass 0.6 pF | 3.378 | 3.337 | fast CG drain-source over its row |
| CG bypass 0.7 pF | 3.349 | 3.394 | the same, worse |
| replica of 3 CS fingers | 3.238 | 3.286 | every level lower, so the spread at ff_hot_low is back to 2.040 dB and S21 at slow down to 10.00 dB |
| drain load 46 ohm | 3.396 | 3.157 | S21 at slow 10.14 dB, and the output series capacitor grows past the area row |
| full and mid on level 0.06 under the replica's gate | 3.283 | 3.288 | span at ss_cold 3.96 dB, full-mode OCP1dB at slow 12.49 dBm |
| the same at 0.08 | 3.240 | 3.293 | span at ss_cold 3.77 dB |

A larger bypass holds the CG gate but lets the mid node follow the drain
less, so it trades the two stress rows at about 2 mV of drain-source for
each mV of gate-bulk. The load line moves the drain-source peak and not the
gate. The on step is the lever that moves the gate-bulk crest at most_current
and barely moves the fast drain-source peak, because a lower on level also
lowers OCP1dB and with it the drive at which the peaks are read. It costs
span, which the low step gives back. The on step is a new tap of the level
ladder (`von_rest`), 0.06 to 0.08 of the replica CG's gate-source voltage
under its gate, so the full and mid level stays a resistor ratio times a
voltage that tracks the CS knee.

### Attempt 5: the on step with the span given back (`run.sh 5`)

| Case | spread (worst) | s21_min | span (worst) | ocp1db_full (worst) | stress_vgb | stress_vds |
|---|---|---|---|---|---|---|
| step 0.21, on 0.06 | 1.587 ff_hot_high | 10.32 slow | 4.108 ss_cold | 12.40 least_current | 3.283 most_current | 3.288 fast |
| step 0.22, on 0.07 | 1.628 ff_hot_high | 10.27 slow | 4.157 ss_cold | 12.30 least_current | 3.262 most_current | 3.291 fast |

Both hold every binding row at every corner and crossing, with 9 to 17 mV
left on the stress rows.

### Attempt 6: a smaller CG bypass on the second case (`run.sh 6`)

Step 0.22, on step 0.07 and 0.45 pF on each CG gate, so that the gates follow
the drain further and the fast CG drain-source peak falls.

| Case | spread (worst) | s21_min | span (worst) | ocp1db_full (worst) | stress_vgb | stress_vds |
|---|---|---|---|---|---|---|
| step 0.22, on 0.07, 0.45 pF | 1.649 ff_hot_high | 10.13 slow | 4.170 ss_cold | 12.11 least_current | 3.279 most_current | 3.256 fast |

It buys 35 mV on the fast drain-source peak for 0.14 dB of S21 at slow and
0.19 dB of full-mode OCP1dB at least_current, and gives 17 mV of gate-bulk
back.

## The chosen point

Step 0.22 and on step 0.07 with the 0.5 pF bypass (attempt 5, second case),
now the tile's defaults. Of the three cases that hold every row it keeps the
most on the gain rows and on the gate-bulk crest, which the plan expects
extraction to eat first (gate-bus and strap resistance cost S21 at slow, and
the CG bypass lead lets the CG gate swing more). The price is the fast CG
drain-source peak at 3.291 V, 9 mV under its row, against 46 mV before the
study. doc/crossings.rst gives every row at every corner and crossing.
`sh study/crossings/run.sh 7 6` ran the power-up bench at every corner
(ratio 0.9998 to 1.0000 against the live current) and 40 mismatch samples
at typ (spread 1.002 to 1.066 dB, S21 at least 11.69 dB).

| Row | Before (attempt 1), worst | Chosen, worst |
|---|---|---|
| s21_spread | 2.205 dB, ff_hot_high | 1.628 dB, ff_hot_high |
| s21_min | 10.51 dB, slow | 10.27 dB, slow |
| ocp1db_span | 3.873 dB, ss_cold | 4.157 dB, ss_cold |
| ocp1db_full | 12.36 dBm, slow | 12.30 dBm, least_current |
| stress_vgb | 3.396 V, most_current | 3.262 V, most_current |
| stress_vgd | 3.382 V, most_current | 3.247 V, most_current |
| stress_vds | 3.254 V, fast | 3.291 V, fast |
| dc_saving (stretch) | 16.67 %, slow | 16.63 %, slow |
| pae_full (stretch) | 8.93 %, ff_hot_high | 8.25 %, ff_hot_high |

The DC saving stays where the low-mode share of 0.84 put it, since no case
changed a current. pcomp printed it for every candidate, and its least over
the corners it ran was 16.67 % in attempt 1, 16.67 % for the trim alone at
slow and fast, 16.93 % with step 0.20, 16.58 % for step 0.21 with on step
0.06 and 16.63 % for both cases of step 0.22 with on step 0.07. The trim costs full-mode PAE, because full mode needs
more input power for the same output.

## Not done

- The mechanism by which the drawn trim raises full-mode OCP1dB was not
  isolated. The ideal resistor of the plan's outside run did not do it.
- The input match was not sized again for the trimmed full mode. It is still
  sized for the full-mode pin admittance without the trim. With the trim, mid
  and low mode's gate capacitance is within 1 % of that untrimmed value.
- Mismatch samples ran at typ only, as signoff runs them. The hot spread has
  no sample run.
- The admittance and op benches' own checks at the crossings beyond what
  `tests/test_drive_levels.py` holds (every tap at its share, CS headroom
  over 0.1 V, on level under 3.0 V) were not extended.
