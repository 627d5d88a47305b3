# Input stage of the drive tile

The input of each side is the off-tile L-match (a shunt spiral at the source
and a series spiral to INP, both at Q 15 through the project's inductor model),
the on-tile coupling capacitor of `input_units` 1 pF `cap_cmim` units into the
CS gate, and the `rppd` bias feed of `gate_resistance` from the bias diode's
node to the gate. This study recovers two things in that stage. One is the
gain that the input network loses at 2.45 GHz, and the other is the margin of
mu at 0.1 GHz, which sat at 1.002.

The recommended input is a 10 kohm gate feed, four coupling units per side and
a 3 kohm `rppd` from each load pin to VSS, with the input match sized for a pin
admittance of 1.0798 + j18.0779 mS. Against the old input (1 kohm, two units,
no shunt) S21 at 2.45 GHz rises by 0.95 dB to 1.15 dB, and the least mu goes
from 1.002 to 1.032 at slow and 1.035 at typ.

Every run uses the large-signal study's base design,
`--drain-load 51 --cg-bypass 0.75p --replica-fingers 2 --low-step 0.164`.

## Hand calculation

The admittance bench gave 0.915 + j13.998 mS at INP for the old input (typ,
full mode). As a series circuit that is 4.65 ohm in series with -71.1 ohm, so
the pin's own Q is 15.3, as high as the spirals'. A shunt-first L-match to
50 ohm needs a branch of 4.65 - j14.5 ohm (Q_m = sqrt(50 / 4.65 - 1) = 3.1),
so the series spiral must cancel 56.6 ohm of the pin's reactance. At Q 15 it
brings 3.8 ohm of series loss against the pin's 4.65 ohm, and 45 % of the
branch's power heats the spiral (2.6 dB). The shunt spiral is 16 ohm, or
240 ohm in parallel at Q 15 against 50 ohm, which is another 0.8 dB. The sum of
3.4 dB is close to the 3.22 dB that the solver gives with the spirals' end
capacitance. In short the loss goes roughly as (Q_pin - Q_m) / Q_L + Q_m / Q_L, and
only a lower pin Q or a higher spiral Q reduces it.

Taking the 2 pF coupling capacitor (-32.4 ohm) off the pin leaves
4.65 - j38.7 ohm at the gate, or 3.06 + j25.5 mS. The 1 kohm feed is 1.0 mS of
those 3.06 mS, so a third of the power that reaches the pin heats the feed.
The rest belongs to the CS device and its cascode, since a 50 kohm feed still
leaves 0.62 mS at the pin. Raising the feed therefore has two effects that
pull against each other. The pin Q rises (to 21.6 at 10 kohm), so the match
loses more (4.06 dB against 3.22 dB), but the gate voltage goes as the power at
the pin over the gate's conductance, which falls from 3.06 mS to 2.17 mS
(+1.5 dB). The net estimate is +0.66 dB, and the sp bench gave +0.56 dB.

The coupling capacitor is the other lever. Its reactance is part of what the
series spiral must cancel, so doubling it to 4 pF takes the pin from -71 ohm to
-55 ohm at the same gate, and the pin Q from 21.6 to 16.7.

For mu, the sp bench gives |S12 S21| of about -190 dB at 0.1 GHz. With that
term gone, mu = (1 - |S11|^2) / (|S22| (1 - |S11|^2)) = 1 / |S22|, whatever the
input does. Port 2 sees the series capacitor (3.4 pF at a 51 ohm drain load)
into a drain that the choke and the shunt spiral short, so |S22| is 0.998 and
mu is 1.002. A gate feed of 300 ohm and one of 10 kohm both gave 1.00206 at
typ, which confirms it. Loss at the gate or the drain cannot lift it, and a
loss at the load pin can. A shunt R across the load gives g = 50 / R and
b = 50 omega C at the port, and |S22|^2 = 1 - 4g / ((1 + g)^2 + b^2). At 3 kohm
that is |S22| = 0.968 and mu = 1.034 at 0.1 GHz. At 2.45 GHz the same shunt
takes 50 / 3050 of the load power (0.07 dB) once the output match is sized for
the load and the shunt in parallel, which keeps the drain at 51 ohm.

## Method

`ascstack block drive` and `ascstack sim drive` take three new design options
besides `--gate-resistance`. `--input-units` sets the coupling units per side,
`--load-shunt` draws the load shunt and `--pin-admittance` (G+jB in mS, as the
admittance bench prints it) sizes the input match. `study/input_stage/run.sh`
runs each case twice. The admittance bench runs first at typ, `table.py pin`
reads the pin admittance from it, and the sp bench then runs at typ, slow and
fast with the input match sized for that admittance. The match is sized once at
typ in full mode and used at every corner and mode, as the off-tile parts
would be. `python -m ascstack.design.match --pin-admittance` writes each case's
match into `match.txt`, with the input network loss and the least transfer
loss that any pair of Q-15 spirals reaches for that pin.

Every step was run from the project's root as
`taskset -c 6,7 sh study/input_stage/run.sh STEP 2`, with `GATE`, `UNITS` and
`SHUNT` set in the environment where the step takes them. The tables were
printed by `.venv/bin/python study/input_stage/table.py`. In them "gain" is S21
at 2.45 GHz over the reference case named with each table, "input loss" is the
input network loss of the sized match, and "mu least" is the least mu over
0.1 GHz to 10 GHz and the modes. At 0.1 GHz mu is the same in every mode to
four places, so the mode named there is arbitrary.

## Gate feed

`run.sh feed`, gains over `g1k`. The case `g10k_unsized` keeps the match sized
for the old pin admittance (0.893 + j13.983 mS).

| case | corner | pin (mS) | input loss (dB) | S21 full | S21 mid | S21 low | gain full | gain mid | gain low | S11 full | mu least | mode | at (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| g1k | typ | 0.9150+j13.9980 | 3.22 | 14.367 | 13.488 | 12.449 | 0.000 | 0.000 | 0.000 | -21.187 | 1.0021 | low | 0.1 |
| g1k | slow | 0.9150+j13.9980 | 3.22 | 12.834 | 11.958 | 10.822 | 0.000 | 0.000 | 0.000 | -17.644 | 1.0025 | low | 0.1 |
| g1k | fast | 0.9150+j13.9980 | 3.22 | 16.003 | 15.125 | 14.180 | 0.000 | 0.000 | 0.000 | -30.588 | 1.0017 | low | 0.1 |
| g2k | typ | 0.7697+j13.9732 | 3.62 | 14.675 | 13.776 | 12.721 | 0.308 | 0.288 | 0.272 | -20.303 | 1.0021 | low | 0.1 |
| g2k | slow | 0.7697+j13.9732 | 3.62 | 13.130 | 12.237 | 11.081 | 0.297 | 0.278 | 0.259 | -16.870 | 1.0025 | low | 0.1 |
| g2k | fast | 0.7697+j13.9732 | 3.62 | 16.312 | 15.416 | 14.458 | 0.309 | 0.291 | 0.278 | -28.950 | 1.0017 | low | 0.1 |
| g5k | typ | 0.6799+j13.9732 | 3.93 | 14.867 | 13.956 | 12.890 | 0.500 | 0.468 | 0.441 | -19.909 | 1.0021 | low | 0.1 |
| g5k | slow | 0.6799+j13.9732 | 3.93 | 13.314 | 12.409 | 11.241 | 0.481 | 0.450 | 0.419 | -16.468 | 1.0025 | low | 0.1 |
| g5k | fast | 0.6799+j13.9732 | 3.93 | 16.505 | 15.597 | 14.632 | 0.502 | 0.473 | 0.452 | -28.461 | 1.0017 | low | 0.1 |
| g10k | typ | 0.6486+j13.9904 | 4.06 | 14.924 | 14.009 | 12.940 | 0.557 | 0.522 | 0.491 | -19.735 | 1.0021 | low | 0.1 |
| g10k | slow | 0.6486+j13.9904 | 4.06 | 13.369 | 12.459 | 11.287 | 0.535 | 0.501 | 0.465 | -16.273 | 1.0025 | low | 0.1 |
| g10k | fast | 0.6486+j13.9904 | 4.06 | 16.564 | 15.652 | 14.684 | 0.561 | 0.527 | 0.504 | -28.253 | 1.0017 | low | 0.1 |
| g20k | typ | 0.6310+j14.0305 | 4.14 | 14.940 | 14.024 | 12.954 | 0.573 | 0.536 | 0.505 | -19.661 | 1.0021 | low | 0.1 |
| g20k | slow | 0.6310+j14.0305 | 4.14 | 13.382 | 12.471 | 11.297 | 0.548 | 0.513 | 0.475 | -16.128 | 1.0025 | low | 0.1 |
| g20k | fast | 0.6310+j14.0305 | 4.14 | 16.580 | 15.667 | 14.698 | 0.577 | 0.542 | 0.518 | -28.420 | 1.0017 | low | 0.1 |
| g50k | typ | 0.6153+j14.1506 | 4.23 | 14.903 | 13.990 | 12.922 | 0.536 | 0.502 | 0.472 | -19.789 | 1.0021 | low | 0.1 |
| g50k | slow | 0.6153+j14.1506 | 4.23 | 13.342 | 12.434 | 11.261 | 0.508 | 0.475 | 0.439 | -15.975 | 1.0025 | low | 0.1 |
| g50k | fast | 0.6153+j14.1506 | 4.23 | 16.540 | 15.631 | 14.664 | 0.537 | 0.506 | 0.484 | -29.394 | 1.0017 | low | 0.1 |
| g10k_unsized | typ | - | - | 14.957 | 14.058 | 13.001 | 0.590 | 0.570 | 0.552 | -21.038 | 1.0021 | low | 0.1 |
| g10k_unsized | slow | - | - | 13.418 | 12.524 | 11.366 | 0.584 | 0.566 | 0.544 | -17.685 | 1.0025 | low | 0.1 |
| g10k_unsized | fast | - | - | 16.581 | 15.684 | 14.725 | 0.578 | 0.559 | 0.545 | -26.277 | 1.0017 | low | 0.1 |

The gain saturates above 10 kohm, where the gate's own conductance is most of
what is left, and 50 kohm gives less than 20 kohm. The unsized control came out
0.03 dB above the sized 10 kohm case, with a better S11. The admittance bench
drives INP alone with INN on 50 ohm, while the sp bench drives both sides, and
the two gate feeds meet at the bias node, so the single-ended pin admittance
is not quite the one that the differential bench presents. The difference is
small at these feeds, and we list it as a weakness below.

## Coupling units

`run.sh units`, gains over `g1k`.

| case | corner | pin (mS) | input loss (dB) | S21 full | S21 mid | S21 low | gain full | gain mid | gain low | S11 full | mu least | mode | at (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| g10k_u3 | typ | 0.8975+j16.4757 | 3.62 | 15.332 | 14.392 | 13.306 | 0.965 | 0.905 | 0.857 | -18.913 | 1.0021 | low | 0.1 |
| g10k_u3 | slow | 0.8975+j16.4757 | 3.62 | 13.763 | 12.835 | 11.657 | 0.929 | 0.876 | 0.835 | -18.819 | 1.0025 | low | 0.1 |
| g10k_u3 | fast | 0.8975+j16.4757 | 3.62 | 17.022 | 16.072 | 15.076 | 1.019 | 0.947 | 0.896 | -19.022 | 1.0017 | low | 0.1 |
| g10k_u4 | typ | 1.0798+j18.0779 | 3.39 | 15.547 | 14.594 | 13.498 | 1.180 | 1.106 | 1.048 | -18.500 | 1.0021 | low | 0.1 |
| g10k_u4 | slow | 1.0798+j18.0779 | 3.39 | 13.962 | 13.024 | 11.845 | 1.128 | 1.066 | 1.023 | -20.446 | 1.0025 | low | 0.1 |
| g10k_u4 | fast | 1.0798+j18.0779 | 3.39 | 17.239 | 16.268 | 15.256 | 1.236 | 1.143 | 1.076 | -16.093 | 1.0017 | low | 0.1 |
| g10k_u6 | typ | 1.3241+j20.0291 | 3.15 | 15.772 | 14.803 | 13.696 | 1.405 | 1.315 | 1.246 | -18.046 | 1.0021 | low | 0.1 |
| g10k_u6 | slow | 1.3241+j20.0291 | 3.15 | 14.160 | 13.213 | 12.034 | 1.327 | 1.255 | 1.212 | -22.043 | 1.0025 | low | 0.1 |
| g10k_u6 | fast | 1.3241+j20.0291 | 3.15 | 17.442 | 16.447 | 15.418 | 1.439 | 1.323 | 1.238 | -13.679 | 1.0017 | low | 0.1 |
| g10k_u8 | typ | 1.4788+j21.1697 | 3.02 | 15.886 | 14.908 | 13.794 | 1.519 | 1.420 | 1.345 | -17.654 | 1.0021 | low | 0.1 |
| g10k_u8 | slow | 1.4788+j21.1697 | 3.02 | 14.259 | 13.308 | 12.127 | 1.426 | 1.349 | 1.305 | -22.512 | 1.0025 | low | 0.1 |
| g10k_u8 | fast | 1.4788+j21.1697 | 3.02 | 17.532 | 16.524 | 15.485 | 1.529 | 1.399 | 1.305 | -12.524 | 1.0009 | full | 2.45 |
| g20k_u3 | typ | 0.8739+j16.5310 | 3.70 | 15.353 | 14.411 | 13.324 | 0.986 | 0.924 | 0.875 | -18.846 | 1.0021 | low | 0.1 |
| g20k_u3 | slow | 0.8739+j16.5310 | 3.70 | 13.782 | 12.852 | 11.673 | 0.948 | 0.894 | 0.851 | -18.667 | 1.0025 | low | 0.1 |
| g20k_u3 | fast | 0.8739+j16.5310 | 3.70 | 17.044 | 16.093 | 15.096 | 1.041 | 0.968 | 0.916 | -19.076 | 1.0017 | low | 0.1 |
| g20k_u4 | typ | 1.0521+j18.1446 | 3.46 | 15.571 | 14.616 | 13.518 | 1.204 | 1.128 | 1.069 | -18.430 | 1.0021 | low | 0.1 |
| g20k_u4 | slow | 1.0521+j18.1446 | 3.46 | 13.984 | 13.045 | 11.864 | 1.151 | 1.086 | 1.042 | -20.292 | 1.0025 | low | 0.1 |
| g20k_u4 | fast | 1.0521+j18.1446 | 3.46 | 17.265 | 16.292 | 15.278 | 1.262 | 1.167 | 1.098 | -16.098 | 1.0017 | low | 0.1 |

The least mu from 1 GHz up, from the Touchstone files of each corner
(`table.py band build/study/input_stage 1 ...`):

| case | corner | mu least from 1 GHz | mode | at (GHz) |
|---|---|---|---|---|
| g1k | typ | 1.0873 | low | 10 |
| g1k | slow | 1.0837 | low | 10 |
| g1k | fast | 1.0922 | full | 2.65 |
| g10k | typ | 1.0872 | low | 10 |
| g10k | slow | 1.0837 | low | 10 |
| g10k | fast | 1.0767 | full | 2.6 |
| g10k_u3 | typ | 1.0872 | low | 10 |
| g10k_u3 | slow | 1.0837 | low | 10 |
| g10k_u3 | fast | 1.0474 | full | 2.55 |
| g10k_u4 | typ | 1.0872 | low | 10 |
| g10k_u4 | slow | 1.0837 | low | 10 |
| g10k_u4 | fast | 1.0305 | full | 2.5 |
| g10k_u6 | typ | 1.0758 | full | 2.55 |
| g10k_u6 | slow | 1.0837 | low | 10 |
| g10k_u6 | fast | 1.0113 | full | 2.5 |
| g10k_u8 | typ | 1.0694 | full | 2.55 |
| g10k_u8 | slow | 1.0837 | low | 10 |
| g10k_u8 | fast | 1.0009 | full | 2.45 |
| g20k_u3 | typ | 1.0872 | low | 10 |
| g20k_u3 | slow | 1.0837 | low | 10 |
| g20k_u3 | fast | 1.0466 | full | 2.55 |
| g20k_u4 | typ | 1.0872 | full | 2.55 |
| g20k_u4 | slow | 1.0837 | low | 10 |
| g20k_u4 | fast | 1.0294 | full | 2.5 |

More coupling keeps adding gain, but the in-band mu at fast falls with it, to
1.011 at six units and 1.0009 at eight, and S11 at fast goes to -13.7 dB and
-12.5 dB. Four units keep mu at 1.03 in band before any load shunt and S11 at
-16 dB or better in full mode, at 1.18 dB of gain at typ. The 20 kohm feed is
worth 0.02 dB over 10 kohm at four units and doubles the resistor, so we keep
10 kohm.

## Load shunt

`GATE=10k UNITS=4 run.sh shunt`, gains over `g10k_u4`, so the gain columns are
the shunt's cost.

| case | corner | pin (mS) | input loss (dB) | S21 full | S21 mid | S21 low | gain full | gain mid | gain low | S11 full | mu least | mode | at (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| g10k_u4 | typ | 1.0798+j18.0779 | 3.39 | 15.547 | 14.594 | 13.498 | 0.000 | 0.000 | 0.000 | -18.500 | 1.0021 | low | 0.1 |
| g10k_u4 | slow | 1.0798+j18.0779 | 3.39 | 13.962 | 13.024 | 11.845 | 0.000 | 0.000 | 0.000 | -20.446 | 1.0025 | low | 0.1 |
| g10k_u4 | fast | 1.0798+j18.0779 | 3.39 | 17.239 | 16.268 | 15.256 | 0.000 | 0.000 | 0.000 | -16.093 | 1.0017 | low | 0.1 |
| g10k_u4_s5k | typ | 1.0798+j18.0779 | 3.39 | 15.504 | 14.550 | 13.455 | -0.044 | -0.043 | -0.043 | -18.487 | 1.0219 | low | 0.1 |
| g10k_u4_s5k | slow | 1.0798+j18.0779 | 3.39 | 13.921 | 12.983 | 11.805 | -0.041 | -0.041 | -0.040 | -20.436 | 1.0202 | low | 0.1 |
| g10k_u4_s5k | fast | 1.0798+j18.0779 | 3.39 | 17.192 | 16.221 | 15.210 | -0.047 | -0.047 | -0.046 | -16.077 | 1.0240 | low | 0.1 |
| g10k_u4_s3k | typ | 1.0798+j18.0779 | 3.39 | 15.471 | 14.517 | 13.421 | -0.077 | -0.077 | -0.076 | -18.493 | 1.0354 | low | 0.1 |
| g10k_u4_s3k | slow | 1.0798+j18.0779 | 3.39 | 13.889 | 12.951 | 11.772 | -0.073 | -0.073 | -0.073 | -20.451 | 1.0323 | low | 0.1 |
| g10k_u4_s3k | fast | 1.0798+j18.0779 | 3.39 | 17.157 | 16.186 | 15.175 | -0.082 | -0.082 | -0.081 | -16.077 | 1.0392 | low | 0.1 |
| g10k_u4_s2.5k | typ | 1.0798+j18.0779 | 3.39 | 15.455 | 14.501 | 13.405 | -0.093 | -0.093 | -0.092 | -18.495 | 1.0422 | low | 0.1 |
| g10k_u4_s2.5k | slow | 1.0798+j18.0779 | 3.39 | 13.874 | 12.936 | 11.757 | -0.088 | -0.088 | -0.088 | -20.456 | 1.0384 | low | 0.1 |
| g10k_u4_s2.5k | fast | 1.0798+j18.0779 | 3.39 | 17.140 | 16.169 | 15.158 | -0.099 | -0.099 | -0.098 | -16.076 | 1.0468 | low | 0.1 |
| g10k_u4_s2k | typ | 1.0798+j18.0779 | 3.39 | 15.431 | 14.477 | 13.381 | -0.117 | -0.117 | -0.116 | -18.497 | 1.0525 | low | 0.1 |
| g10k_u4_s2k | slow | 1.0798+j18.0779 | 3.39 | 13.851 | 12.913 | 11.734 | -0.111 | -0.111 | -0.112 | -20.462 | 1.0476 | low | 0.1 |
| g10k_u4_s2k | fast | 1.0798+j18.0779 | 3.39 | 17.115 | 16.144 | 15.133 | -0.124 | -0.124 | -0.123 | -16.074 | 1.0584 | low | 0.1 |

| case | corner | mu least from 1 GHz | mode | at (GHz) |
|---|---|---|---|---|
| g10k_u4 | typ | 1.0872 | low | 10 |
| g10k_u4 | slow | 1.0837 | low | 10 |
| g10k_u4 | fast | 1.0305 | full | 2.5 |
| g10k_u4_s5k | typ | 1.0926 | full | 10 |
| g10k_u4_s5k | slow | 1.0882 | low | 10 |
| g10k_u4_s5k | fast | 1.0558 | full | 2.5 |
| g10k_u4_s3k | typ | 1.0975 | full | 10 |
| g10k_u4_s3k | slow | 1.0925 | low | 10 |
| g10k_u4_s3k | fast | 1.0728 | full | 2.5 |
| g10k_u4_s2.5k | typ | 1.0998 | full | 10 |
| g10k_u4_s2.5k | slow | 1.0946 | low | 10 |
| g10k_u4_s2.5k | fast | 1.0813 | full | 2.5 |
| g10k_u4_s2k | typ | 1.1033 | full | 10 |
| g10k_u4_s2k | slow | 1.0976 | low | 10 |
| g10k_u4_s2k | fast | 1.0941 | full | 2.5 |

The shunt also lifts the in-band mu at fast, from 1.031 to 1.073 at 3 kohm. At
3 kohm the cost is 0.073 dB to 0.082 dB and the least mu is 1.032 or more. At
2.5 kohm it would be 0.088 dB to 0.099 dB for a least mu of 1.038, which
leaves nothing of the 0.1 dB budget at fast, so we take 3 kohm.

## Chosen input

Gate feed 10 kohm, four coupling units, load shunt 3 kohm, input match sized
for 1.0798 + j18.0779 mS. `GATE=10k UNITS=4 SHUNT=3k run.sh samples` ran the sp
bench at typ, slow and fast and over 40 mismatch samples at typ. Gains are over
`g1k`, the old input with its own match.

| case | corner | pin (mS) | input loss (dB) | S21 full | S21 mid | S21 low | gain full | gain mid | gain low | S11 full | mu least | mode | at (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chosen_mc40 | typ | 1.0798+j18.0779 | 3.39 | 15.471 | 14.517 | 13.421 | 1.104 | 1.029 | 0.972 | -18.493 | 1.0354 | low | 0.1 |
| chosen_mc40 | slow | 1.0798+j18.0779 | 3.39 | 13.889 | 12.951 | 11.772 | 1.055 | 0.993 | 0.950 | -20.451 | 1.0323 | low | 0.1 |
| chosen_mc40 | fast | 1.0798+j18.0779 | 3.39 | 17.157 | 16.186 | 15.175 | 1.154 | 1.061 | 0.995 | -16.077 | 1.0392 | low | 0.1 |

| case | corner | mu least from 1 GHz | mode | at (GHz) |
|---|---|---|---|---|
| chosen_mc40 | typ | 1.0975 | full | 10 |
| chosen_mc40 | slow | 1.0925 | low | 10 |
| chosen_mc40 | fast | 1.0728 | full | 2.5 |

S21 at 2.45 GHz gains 1.10 dB (full), 1.03 dB (mid) and 0.97 dB (low) at typ,
1.06, 0.99 and 0.95 dB at slow and 1.15, 1.06 and 1.00 dB at fast. The least mu
is 1.0354 at typ, 1.0323 at slow and 1.0392 at fast, each at 0.1 GHz. From
1 GHz up the least is 1.073, in full mode at 2.5 GHz at fast.

Over the 40 mismatch samples at typ (`table.py samples build/study/input_stage chosen_mc40`):

| runs | figure | least | mean | greatest |
|---|---|---|---|---|
| mismatch 1-40 | full_s21_db | 15.1516 | 15.4588 | 15.7257 |
| mismatch 1-40 | mid_s21_db | 14.1875 | 14.5036 | 14.7908 |
| mismatch 1-40 | low_s21_db | 13.0843 | 13.4084 | 13.6923 |
| mismatch 1-40 | full_mu_min | 1.0352 | 1.0353 | 1.0354 |
| mismatch 1-40 | mid_mu_min | 1.0352 | 1.0353 | 1.0354 |
| mismatch 1-40 | low_mu_min | 1.0352 | 1.0353 | 1.0354 |
| mismatch 1-40 | mu_min | 1.0352 | 1.0353 | 1.0354 |

Every sample has its least mu at 0.1 GHz, where only passive parts set it, so
the 40 samples spread it by 0.0002 only.

The chosen match loses 3.39 dB from source to pin. The least transfer loss
that any pair of Q-15 spirals gives for this pin, matched or not, is 3.372 dB
(`python -m ascstack.design.match --pin-admittance 1.0798+j18.0779`), so the
sized match is within 0.02 dB of what the model allows in this topology. The
old match lost 3.22 dB against a least of 3.196 dB. The new one loses more
because its pin Q is higher, but the power that reaches the pin now goes to
the gate rather than the feed.

The other figures at typ move as follows. S11 in full mode is -18.5 dB (was
-21.2 dB), and the worst S11 over the modes and corners is -13.8 dB in low
mode at fast (was -15.2 dB in low mode at slow). The S21 spread over the modes
grows from 1.92 dB to 2.05 dB at typ, since full mode gains more than low.

## Area

The added parts, per tile (both sides), with `cap_cmim` at 1.5 fF/um2 plus
40 aF/um of perimeter and `rppd` at 260 ohm/sq (body only, without heads,
contacts or spacing):

| Part | Per side | Drawn | Added area (um2) |
|---|---|---|---|
| coupling, two more units | 2 x 1.003 pF | 25.8 x 25.8 um each | 2663 |
| gate feed, 1 kohm to 10 kohm | 10.0 kohm, 38.6 squares | 2 x 77.115 um (was 2 x 7.47 um) | 279 |
| load shunt | 3.0 kohm, 11.5 squares | 2 x 22.945 um | 92 |
| total | | | 3033 |

## Compression

`GATE=10k UNITS=4 SHUNT=3k run.sh pcomp` ran the pcomp bench on the old input
and on the chosen one, each with its own input match.

| input | corner | gain full (dB) | gain low (dB) | OCP1dB full (dBm) | span (dB) | PAE full (%) |
|---|---|---|---|---|---|---|
| base | typ | 14.34 | 12.42 | 13.85 | 4.24 | 13.73 |
| base | slow | 12.81 | 10.80 | 12.88 | 4.16 | 12.46 |
| base | fast | 15.98 | 14.15 | 14.96 | 4.22 | 15.41 |
| chosen | typ | 15.44 | 13.39 | 13.68 | 4.19 | 13.38 |
| chosen | slow | 13.87 | 11.75 | 12.70 | 4.10 | 12.17 |
| chosen | fast | 17.13 | 15.15 | 14.73 | 4.17 | 14.81 |

The small-signal gain of the compression sweep moves with S21. Full-mode
OCP1dB falls by 0.18 dB at typ and slow and 0.23 dB at fast. About 0.07 dB of
that is the load shunt's share of the output power, and we have not taken the
rest apart. The span improves by 0.05 dB to 0.07 dB, and full-mode PAE at
OCP1dB falls by 0.3 to 0.6 points with the lower OCP1dB.

## Weaknesses

- The least mu sits at 0.1 GHz and comes from a flat loss. The load shunt
  takes its 1.6 % of the output power at every frequency, because a loss that
  acts at low frequency alone would need an inductor, and the tile has none.
- The admittance bench drives INP alone with INN on 50 ohm, while the sp bench
  is differential, and the two gate feeds share the bias node. The match sized
  for the bench's pin admittance came out 0.03 dB under one sized for the old
  value at 10 kohm, with a worse S11, so the single-ended figure is a little
  off for the differential drive.
- The input match is sized at typ in full mode. The worst S11 over the modes
  and corners went from -15.2 dB to -13.8 dB (low mode, fast), and the S21
  spread over the modes grew by 0.13 dB at typ.
- Full-mode OCP1dB falls by 0.18 dB to 0.23 dB and full-mode PAE by 0.3 to
  0.6 points.
- The kit's `cap_cmim` model has a 55 mohm series resistor and no path to the
  substrate, so the two added coupling units per side cost nothing in these
  runs beyond their capacitance.
- The 40 mismatch samples run at typ only. The op, power-up and stress benches
  were not run on the chosen input, and the current density of the load shunt
  at OCP1dB was not held against the kit's rules.
- `DRAIN_ADMITTANCE` in `match.py` (0.833 + j7.221 mS) is not the drain
  admittance that the admittance bench gives for the base design
  (0.950 + j7.206 mS at typ), and we left it as it is.
- The least transfer loss comes from a grid and pattern search over both
  inductances, not from a closed form. On an ideal network it finds 0 dB at
  the hand-calculated inductances.
