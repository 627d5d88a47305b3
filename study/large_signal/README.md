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

Each run is made by `sh study/large_signal/run.sh` (from the project's
root), which calls `ascstack sim drive --bench pcomp,stress --corners
slow,fast` with `--drain-load` and `--cg-bypass` for every pair, and
`python3 study/large_signal/table.py` prints one row per pair and corner.
