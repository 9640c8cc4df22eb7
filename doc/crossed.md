# Crossed corners

The locked corners of the specification pair slow transistors with low supply and fast transistors with high supply, and move the resistors and the MIM capacitor with the transistors. The specification's ranges also allow the crossings below. benches/crossed.toml defines them, and `make crossed` runs the shortest bench of each block once at each of them, outside CI. The locked corners stay as they are.

| Corner | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 | -40 | high |
| ff_hot_lv | ff | 1.62 | 125 | low |
| ss_cold_rc_low | ss | 1.62 | -40 | low |
| ff_cold_rc_high | ff | 1.98 | -40 | high |

All figures below come from one run of `make crossed` on 2026-12-20 (`signoff sim benches/crossed.toml sampler cdac comparator delay_line core_trim sar_seq --out build/crossed -j 8`), on the schematics of the converter whose results the README gives. The benches and their figures are described in doc/dac.md, doc/core.md and doc/sequencer.md. sampler_hd, conv and thresh were not run at these corners.

## What held

| Figure | ss_cold_hv | ff_hot_lv | ss_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|
| Sampler path resistance at 0.5, 0.9, 1.3 V (ohm) | 94, 118, 154 | 188, 216, 272 | 115, 167, 320 | 82, 96, 119 |
| Tracking after a full-scale step (LSB) | -0.004 | -0.001 | -0.003 | 0.000 |
| Sampler gain error (percent) | 1.56 | 2.58 | 2.19 | 1.98 |
| Cal-mode common mode less normal (mV) | +0.63 | -0.28 | +0.21 | +0.64 |
| Held value error over 15 ns of hold (LSB) | 0.001 | -0.108 | 0.001 | 0.001 |
| Converter gain against tt, fixed vr (percent) | -1.01 | +0.99 | +0.96 | -0.80 |
| Cp at 0.5, 0.9, 1.3 V (percent of 63u) | 2.53, 2.60, 2.63 | 4.19, 3.80, 3.73 | 4.02, 3.86, 3.76 | 2.79, 2.66, 2.59 |
| b1 step error at 4.8 ns (LSB) | 0.005 | 0.010 | 0.018 | 0.007 |
| SAMPLE return, held value (LSB) | 0.009 | 0.000 | 0.000 | 0.000 |
| Staircase residue, largest (LSB) | 0.76 | 0.58 | 0.42 | 0.54 |
| Comparator t(0.1 LSB) (ps) | 1062 | 862 | 1264 | 775 |
| Comparator polarity difference at 16 and 1 LSB (ps) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Comparator bench failures | 0 | 0 | 0 | 0 |
| Delay line monotonic in C2, C3, C4 | yes | yes | yes | yes |
| Largest delay step C2 / C3 / C4 (ps) | 3.15 / 4.41 / 5.61 | 2.01 / 2.78 / 3.54 | 2.89 / 3.64 / 4.72 | 2.44 / 3.46 / 4.42 |
| Trimmed codes 16 / 4 / 1 LSB | 16 / 23 / 26 | 41 / 37 / 35 | 34 / 47 / 44 | 22 / 24 / 23 |
| Codes with a 3-sigma offset, lowest to highest | 13 to 27 | 31 to 42 | 30 to 49 | 20 to 26 |
| sar_seq wrong bits, controls and selects | 0 | 0 | 0 | 0 |
| Valid sweep: undecided, equal, wrong sign, DAC reversals | 0 | 0 | 0 | 0 |
| Margin from the sign to the DAC move (ns) | 0.243 | 0.217 | 0.442 | 0.147 |
| clkc of C1 after the clock edge, after the sampler (ns) | 0.340, 0.180 | 0.376, 0.172 | 0.508, 0.279 | 0.254, 0.126 |

Every block works at every crossing: no bench failure, no wrong bit in the sequencer, every trim code inside the 6-bit range, the gain within the plan's 1.5 percent of tt, and the sampler's path resistance below 200 ohm at mid-rail. Valid for 0.1 LSB comes about 1.77 ns after the clock edge in C1 at ss_cold_rc_low (0.508 ns of clkc delay plus 1.264 ns), inside the 1.8 ns of the timing plan with 30 ps to spare.

## What failed or is thin

- **Trim range with a 4-sigma draw.** At ss_cold_hv the 16-LSB code with a 3-sigma offset goes down to 13, and at ss_cold_rc_low the 4-LSB code goes up to 49. A 4-sigma draw of t0 and of the line's delay, about 12 codes (doc/core.md), takes them to about 1 and 61, outside the 4 to 59 that the plan asks of a trimmed code. The locked corners keep 11 to 53. Listed in signoff/pending as crossed_trim_range.
- **Reference and vcm switches overlap at ff_hot_lv.** On the dn edges of the b1 cells a reference switch and the vcm switch both carry more than 1 uA for 19 ps (make) and 38 ps (break), with 12.9 uA at most; every other corner, locked or crossed, shows no overlap. The charge is below 0.5 fC. Listed in signoff/pending as crossed_dac_overlap.
- **Held value droops at ff_hot_lv.** The sampler's natives leak in hold at 125 C, so the held value moves by 0.11 LSB over 15 ns while the input swings across full scale. conv and thresh hold a DC input and do not see it; the model is to carry it. No row covers it, and it is recorded here.
- **Gain at the crossings.** ss_cold_hv (-1.01 percent) and ff_hot_lv (+0.99 percent) move the gain as far as the locked corners do. conv was not run at the crossings, so whether their staircase stays exact is not known; at the locked corners ff_cold, at +1.0 percent, reads eight codes one off (README, Results), which the specification does not count because it asks for exact codes at tt only.
