# Mode stepping under mismatch: alterparam / reset / alter (issue 7, case 5)

ngspice-45, IHP SG13G2 kit models. Mismatch is switched on by the corner-library section
`.lib cornerMOShv.lib mos_tt_mismatch`: it includes `sg13g2_moshv_mismatch.lib` (the sigmas,
e.g. `sg13g2_hv_nmos_delvto_mm=0.007`) and `sg13g2_moshv_mod_mismatch.lib`, whose `sg13_hv_nmos`
subckt draws `w`, `l`, `delvto`, `factuo` with `agauss(...)` when the instance parameter `mm_ok=1`
(its default); plain `mos_tt` has none. The draw can be read back after `op` as
`@n.xm1.nsg13_hv_nmos[delvto]` (also `[factuo]`, `[w]`, `[l]`).

Circuit (every deck): three sg13_hv_nmos, w=1u l=0.6u, drain 1.0 V, gate = own enable source
`venK g{K} 0 {enK}`, with `.param enK=3.3`. Modes: full (all on), mid (en3=0), low (en2=en3=0).
`.op` per mode; a `RESULT` line prints enable voltages, drain currents (uA), delvto (mV), factuo1.

Run: `sh study/mode_stepping/run.sh` (fresh `/tmp/mode_stepping.XXXXXX`, kit `.spiceinit` copy, `PDK=ihp-sg13g2`, `ngspice -b`, <1 s).

| deck (seed) | mode | en1/en2/en3 V | id1 / id2 / id3 uA | delvto1 / delvto2 / delvto3 mV |
|---|---|---|---|---|
| A alterparam, no reset (`.options seed=7`) | full | 3.3/3.3/3.3 | 333.271/329.78/332.007 | -0.0594/5.0122/6.5887 |
| | mid | 3.3/3.3/**3.3** | 333.271/329.78/332.007 | -0.0594/5.0122/6.5887 |
| | low | 3.3/**3.3/3.3** | 333.271/329.78/332.007 | -0.0594/5.0122/6.5887 |
| B alterparam + reset (`.options seed=7`) | full | 3.3/3.3/3.3 | 333.271/329.78/332.007 | -0.0594/5.0122/6.5887 |
| | mid | 3.3/3.3/0 | 333.271/329.78/8.8e-9 | -0.0594/5.0122/6.5887 |
| | low | 3.3/0/0 | 333.271/9.0e-9/8.8e-9 | -0.0594/5.0122/6.5887 |
| B2 alterparam + reset (`setseed 7` once, then reset) | full | 3.3/3.3/3.3 | 333.271/329.78/332.007 | -0.0594/5.0122/6.5887 |
| | mid | 3.3/3.3/0 | 333.27/331.66/1.1e-8 | **-5.1605/24.936/-5.0550** |
| | low | 3.3/0/0 | 335.853/1.0e-8/7.7e-9 | **0.1737/0.6591/13.225** |
| C alter `venK dc=0`, no reset (`.options seed=7`) | full | 3.3/3.3/3.3 | 333.271/329.78/332.007 | -0.0594/5.0122/6.5887 |
| | mid | 3.3/3.3/0 | 333.271/329.78/8.8e-9 | -0.0594/5.0122/6.5887 |
| | low | 3.3/0/0 | 333.271/9.0e-9/8.8e-9 | -0.0594/5.0122/6.5887 |
| B3 alterparam + reset (`set rndseed=7` in .spiceinit), run 1 | full | 3.3/3.3/3.3 | 332.62/329.327/333.169 | -8.905/4.397/7.131 |
| | mid | 3.3/3.3/0 | 335.035/331.401/1.5e-8 | -2.666/-7.383/-17.24 |
| | low | 3.3/0/0 | 333.952/1.0e-8/1.4e-8 | -0.407/-0.092/-15.33 |

B3 run 2 gave full-mode delvto1 = -1.969 mV (run 1: -8.905): B3 differs on every run, its rows are
one example. All other rows repeat exactly on every run.

## Conclusions
1. **alterparam, no reset (A):** the enables do **not** change (all three modes are the full-mode
   circuit, same currents). The reviewer is right: this gives s21_spread = 0 dB.
2. **alterparam + reset (B, B2, B3):** the enables do change ("Reset re-loads circuit": the deck is
   expanded again, so every `agauss` is evaluated again). Whether the draw is kept depends on how the
   seed is set:
   - `.options seed=7` in the deck (B): the option is applied again on each reload, so the *same*
     draw comes back in every mode (delvto identical). Here the reviewer's "new random values" does not hold.
   - seed given once (`setseed 7` before the first load, B2) or only through `set rndseed` in
     `.spiceinit` (B3): each reset **redraws** (delvto1 -0.06 → -5.16 → 0.17 mV). Each mode is a
     different mismatched sample. This is the reviewer's case.
   B keeps the draw only because the seed is applied again on each reload and the reload draws the same
   values in the same order (untested: an altered param that changes a `.if` branch would shift it).
3. **alter on the enable sources' DC value, no reset (C):** the enables change (3.3 → 0 V, currents
   turn off) and each device's draw is kept exactly (delvto, factuo, on-currents identical to full
   mode). This is the reviewer's proposed fix, and it works.

## Limits / not shown
- Only DC `.op` on a 3-transistor circuit. No RF, and s21_spread itself was not computed.
- id1 at Vgs=3.3 V hardly responds to delvto (B2: 333.271 vs 333.27 uA while delvto1 moved 5 mV,
  because w, l and factuo are redrawn too). The printed delvto is the evidence that the draw changed.
- `set rndseed=7` in a copy of the kit's `.spiceinit` did **not** give a repeatable draw in this
  ngspice-45 build (not investigated why); `.options seed=N` and `setseed N` do (same first rows).
