# Sampler and capacitor DAC

The converter samples its input on the top plates of two binary capacitor arrays, one per side. The sampler connects each input pin to its top plate through a transmission gate while smp is high and releases it at the start of C1. The bottom plates sit at vcm during SAMPLE and are then driven to vrefp or vrefn, one bit group per cycle, by a dac_switch cell per bit. The top plates face the comparator, so the differential top-plate voltage is the residue.

Three files hold the design: xschem/sampler.sch, xschem/dac_switch.sch and spice/cdac.spice. The two schematics are leaf cells, netlisted with `make build/xschem/sampler.spice` and `make build/xschem/dac_switch.spice`. The array is hand-written SPICE and instantiates dac_switch.

## Sampler

Each side has a select stage and a sampling gate around one internal node (selp or seln):

| Device | Size (W/L, um) | Gate | Role |
|---|---|---|---|
| Pin select, lvt pfet | 360/0.35 | cal_buf | Pin to sel node, on whenever cal is low |
| Pin select, lvt nfet | 108/0.15 | cal_buf_b | Carries the low end of the input range |
| vcm select, lvt pfet | 360/0.35 | cal_buf_b | vcm to sel node, on whenever cal is high |
| Sampling gate, lvt nfet | 20/0.15 | track_n | Sel node to top plate |
| Sampling gate, lvt pfet | 54/0.35 | track_p | Sel node to top plate |
| Dummy, lvt nfet | 4/0.15 | track_p | Source and drain on the top plate |
| Dummy, lvt pfet | 25.5/0.35 | dummy_p | Source and drain on the top plate |

The select stage never switches during conversion, so its size costs no charge injection, only gate area on the cal buffers. In cal mode the sel node is tied to vcm instead of the pin, and the top plates are released by the same sampling gates and edges as in conversion. Both sides share every gate net, so their edges are identical.

The sampling edges come from a chain of three inverters driven by smp_b. track_n falls first and opens the nfets. track_p then rises, which opens the pfets and turns on the nfet dummies. dummy_p falls last and turns on the pfet dummies. Each dummy therefore turns on only after its own sampling device is off, and its channel draws the charge back from the top plate. Opening the pfets first, or both types together, left an error that no dummy size removed. track_p must rise fast, because a slow pfet edge sends less charge to the top plate at high input while the dummy still takes its full share. smp is not connected inside the cell.

The dummies stay on through conversion, and their channels are top-plate capacitance that depends on the top-plate voltage. The pfet dummy has a channel only while the top plate is a threshold above ground, and the nfet dummy only while it is a threshold below vdd. A DAC step that moves a top plate across either edge is smaller or larger than one that does not. Larger dummies remove more of the sampler's gain error and bend the DAC steps further, so the dummy sizes were chosen for the smallest staircase residue (stair_residue_max_lsb below), not for zero gain error. That leaves a gain error of about +0.6 percent.

The select gates add up to about 2.5 pF of gate area on each buffer net, so cal and cal_b are buffered in two stages, a small inverter and then a 32/16 um one. The cell has 28 transistors and no other devices.

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | Input pins, driven from 0.9 V plus or minus Vid/2 through 50 ohm |
| vcm | inout | Common-mode reference, sampled in cal mode |
| topp, topn | inout | Top plates of the two arrays and the comparator inputs |
| smp, smp_b | in | Track while smp is high, with smp_b as its complement. Only smp_b is used. |
| cal, cal_b | in | Cal mode while cal is high, with cal_b as its complement |
| vdd, vss | inout | Supply |

## DAC switch

The cell drives one bottom plate to vrefp while up is high, to vrefn while dn is high, and to vcm while both are low. up and dn are never high together. The switches are a plain pfet (2/0.15 um) to vrefp, an lvt pfet (6/0.35 um) to vcm, and two plain nfets in series to vrefn (3/0.15 um gated by cm_b, 1.5/0.15 um gated by dn). No nfet conducts at 0.9 V at ss_cold, so the vcm switch is a pfet alone.

The driver has three gates, and break-before-make follows from them:

| Node | Gate | Drives | Asserted only when |
|---|---|---|---|
| home (high) | NOR of up and dn | cm_b | both requests are low |
| cm_b (high) | inverter of home | vcm switch, vrefn series switch, up_b | a request is present |
| up_b (low) | NAND of up and cm_b | vrefp switch | up is high and cm_b has opened the vcm switch |

The vrefn path closes only when both dn and cm_b are high. The vcm switch is off once cm_b rises one pfet threshold below vcm, while the series nfet conducts only once cm_b is one nfet threshold above vrefn, which is higher, so the vcm switch is always off first. When a request falls, up_b rises or the dn nfet opens within one gate delay, while the vcm switch waits for home and cm_b, two gates later.

One cell drives four units, the size of b4. The array scales it with m, driver included. Each control input sees about 2.5 um of gate width per cell, and hi1 and lo1 each drive sixteen cells (eight in each array). The cell has 14 transistors.

| Port | Direction | Function |
|---|---|---|
| bot | inout | Bottom plate |
| up, dn | in | Switch requests from the sequencer |
| vrefp, vcm, vrefn | inout | References, each from the bench through 5 ohm |
| vdd, vss | inout | Supply |

## Capacitor DAC

Each side is one cdac instance. Every bit is one sky130_fd_pr__cap_mim_m3_1 instance of 2 x 2 um units with m = mult = N, so the kit draws the mismatch of N units. The top plate (c0) faces the comparator.

| Bit | Units | dac_switch m | Control pins |
|---|---|---|---|
| b1 | 32 | 8 | up1, dn1 |
| b2 | 16 | 4 | up2, dn2 |
| b3 | 8 | 2 | up3, dn3 |
| b4 | 4 | 1 | up4, dn4 |
| b5 | 2 | 1 | up5, dn5 |
| calibration | 1 | 1 | upc, dnc |

The port order is top, up1, dn1 to up5, dn5, upc, dnc, vrefp, vcm, vrefn, vdd, vss. By the kit's model parameters, one unit is 9.2 fF at tt, 11.2 fF with the high cap corner and 7.5 fF with the low one.

The kit's MIM model has no plate parasitic, so the file adds plain capacitors, each marked as an estimate. Each bottom plate gets its metal3 plate to substrate (12.4 aF/um2 and 41 aF/um of edge, 0.5 to 6.7 fF) and 3 fF of wire. The top plate gets 8 fF for the metal4 strap and the route to the sampler and comparator.

The top-plate parasitic Cp that sets the reference is everything on the top node apart from the array: the array's wire, the sampler's junctions and dummy channels, and the comparator input. The cdac bench measures it from the b1 step at zero input as Cp/63u = (32/63) x dVbot/dVtop - 1 and prints the reference that it implies, Vr = 0.7875 V x (1 + Cp/63u). The bench includes a plain 10 fF per side for the comparator input, marked as an estimate, so replace it with the comparator's own input before you take Vr from it.

## Benches

The benches model each control driver as the sequencer builds it. smp and smp_b come from 1.68/3.36 um inverters, cal and cal_b from minimum inverters, and each DAC control from one gate (an inverter for hi1, lo1, hic and loc, a NAND2 for the rest) that loads both arrays. Every source has a 50 ps edge behind 50 ohm. The sampler bench loads the sampler with both arrays, bottom plates at vcm. The cdac bench runs the sampler and both arrays together. Run them from the project root:

    signoff sim signoff/pestle_sar.toml sampler cdac --corner tt,ss_cold,ss_hot,ff_cold

The logs are in build/signoff/pestle_sar.sim.cdac+sampler/spec/BENCH/CORNER/run.log. One LSB is 12.5 mV differential. Every measure starts from a marker value, and a bench stops without figures if any measure finds no event.

| Bench | Figure | Meaning |
|---|---|---|
| sampler | ron_mid_p_ohm, ron_0v5_ohm, ron_1v3_ohm | Pin to top plate while tracking, from a 20 uA step out of the top plate, at 0.9, 0.5 and 1.3 V |
| sampler | track_full_step_lsb, track_half_step_lsb | Top plates against the pins at 4.9 ns into SAMPLE after a 1.6 V and a 0.8 V differential step (the second ends at 0.9 V on both sides) |
| sampler | track_to_0v8_lsb | The same after a step from -0.8 V to -0.2 V, which ends one side at 0.8 V |
| sampler | track_cal_entry_lsb, track_after_cal_lsb | The same in the first SAMPLE of cal mode (from +0.8 V) and the first SAMPLE after it (to -0.8 V) |
| sampler | inject_minus_fs_mv, inject_plus_fs_mv, inject_zero_mv | Held differential value 1.35 ns after the sampler opens, less the input, at -0.8, +0.8 and 0 V |
| sampler | inject_cal_mv | The held differential value in cal mode with +0.8 V on the pins |
| sampler | gain_error_pct | Held span over input span between -0.8 and +0.8 V, less one |
| sampler | bow_plus_half_mv, bow_minus_half_mv | Held value at +0.4 and -0.4 V less the line through the held values at -0.8, 0 and +0.8 V |
| sampler | common_shift_mv, common_shift_cal_mv | Held common mode less 0.9 V in normal and cal mode |
| sampler | open_nfet_ps, open_pfet_ps, open_dummy_ps | smp_b at vdd/2 to track_n, track_p and dummy_p at vdd/2 |
| cdac | b1_step_error_lsb | Differential top-plate error 2.4 ns after hi1 crosses vdd/2, against the value 16 ns later |
| cdac | c2_step_error_lsb, c3_step_error_lsb | The same for the b2 and b3 step and the b4, b5 and calibration step, against the value just before the next step |
| cdac | return_bottom_error_lsb | Bottom plates less vcm, weighted by their caps, 4.9 ns after every cap returns from vrefp or vrefn |
| cdac | return_top_error_lsb | Top plates against the pins at the same moment |
| cdac | return_sample_error_lsb | Held value after that SAMPLE against the held value of a SAMPLE with no return |
| cdac | cp_pct, vr_needed_v | Top-plate parasitic as a percentage of 63u, and the Vr it implies |
| cdac | up_make_overlap_ps, up_break_overlap_ps, dn_make_overlap_ps, dn_break_overlap_ps | Time during which a reference switch and the vcm switch of the b1 cells both carry more than 1 uA, for each edge |
| cdac | shoot_through_ua | Largest current carried by both switches at once in those windows |
| cdac | b1_refp_peak_ma, b1_refn_peak_ma | Peak switch current during the b1 step, which shows that the overlap probes work |
| cdac | b1_switch_delay_ps, b1_input_rise_ps | hi1 at vdd/2 to up_b at vdd/2, and the 20 to 80 percent rise of hi1 into sixteen cells |
| cdac | stair_residue_max_lsb | Largest residue error in C4 over the 20 staircase codes (below) |

The staircase part of the cdac bench samples each code centre of the converter's 20-code staircase (codes 3, 9, 16 to 124) and drives the DAC with that code's bits in C1 to C3, as the sequencer would with a perfect comparator. It reads the residue in C4 and scales every DAC step so that the b1 step at zero input is exactly 32 LSB, as the converter's reference is set. The difference from the ideal residue, in LSB, is the static error of sampler and DAC at that code, and the log lists it for each code. A code stays exact while this error and the comparator's own error together stay below 0.5 LSB.

benches/sampler_hd.sp samples a -0.5 dBFS differential sine of 19.6875 MHz (63 cycles in 128 conversions at 40 MS/s) with the same loads and takes the spectrum of the held values 1.35 ns after each opening. It runs for about 5 minutes a corner:

    signoff sim signoff/pestle_sar.toml sampler_hd --corner tt,ss_cold,ss_hot,ff_cold

## Results

All figures below are from the schematics. The sampler and cdac figures are from `signoff sim signoff/pestle_sar.toml sampler cdac --corner tt,ss_cold,ss_hot,ff_cold`.

| Sampler | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Path resistance at 0.9 V (ohm) | 109 | 494 | 265 | 45 |
| Path resistance at 0.5 V (ohm) | 56 | 68 | 118 | 30 |
| Path resistance at 1.3 V (ohm) | 122 | 125 | 156 | 90 |
| Tracking after a full-scale step (LSB) | -0.0011 | 0.0020 | 0.0000 | -0.0004 |
| Tracking after a half-scale step (LSB) | 0.0008 | 0.0326 | 0.0014 | -0.0037 |
| Tracking to -0.2 V (LSB) | -0.0007 | -0.0059 | -0.0010 | 0.0032 |
| Tracking in the first SAMPLE of cal mode (LSB) | 0.0001 | 0.0328 | 0.0003 | -0.0027 |
| Tracking in the first SAMPLE after cal mode (LSB) | -0.0010 | 0.0002 | -0.0002 | -0.0031 |
| Injection at -0.8 V (mV) | -4.35 | -4.41 | -1.98 | -4.60 |
| Injection at +0.8 V (mV) | 4.63 | 4.65 | 2.11 | 4.83 |
| Injection at 0 V (mV) | 0.00 | 0.19 | 0.00 | 0.00 |
| Held value in cal mode (mV) | 0.00 | 0.21 | 0.00 | 0.00 |
| Gain error (percent) | 0.56 | 0.57 | 0.26 | 0.59 |
| Bow at +0.4 V and -0.4 V (mV) | 2.82, -2.82 | 3.17, -3.57 | 0.84, -0.84 | 4.90, -4.92 |
| Common-mode shift, normal (mV) | -6.8 | -4.7 | -4.7 | -10.3 |
| Common-mode shift, cal mode (mV) | -6.7 | -4.6 | -4.5 | -10.4 |
| smp_b to nfets, pfets, pfet dummies (ps) | 59, 106, 137 | 76, 147, 189 | 83, 147, 197 | 38, 72, 91 |

At ss_cold the injection at 0 V and the cal-mode value are mostly what tracking leaves when the sampler opens, since both are near zero at the other corners.

| cdac | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| b1 step error at 2.4 ns (LSB) | 0.0048 | 0.0045 | 0.0077 | 0.0036 |
| b2 and b3 step error (LSB) | 0.0022 | 0.0027 | 0.0034 | 0.0021 |
| b4, b5 and calibration step error (LSB) | 0.0013 | 0.0017 | 0.0020 | 0.0010 |
| Return, bottom plates at 4.9 ns (LSB) | -0.0012 | -0.0197 | -0.0018 | -0.0004 |
| Return, top plates at 4.9 ns (LSB) | -0.0010 | 0.0388 | 0.0004 | -0.0003 |
| Return, held sample (LSB) | 0.000 | 0.023 | 0.001 | 0.000 |
| Cp, with the 10 fF comparator estimate (percent of 63u) | 23.9 | 16.4 | 21.0 | 28.1 |
| Vr implied (V) | 0.976 | 0.917 | 0.953 | 1.009 |
| Overlap of reference and vcm switches, every edge (ps) | 0 | 0 | 0 | 0 |
| Shoot-through current (uA) | 0 | 0 | 0 | 0 |
| b1 peak switch current, vrefp and vrefn (mA) | 0.67, 0.60 | 0.49, 0.37 | 0.65, 0.37 | 0.69, 0.89 |
| b1 switch delay from hi1 (ps) | 238 | 421 | 400 | 143 |
| Rise of hi1 into sixteen cells, 20 to 80 percent (ps) | 517 | 619 | 539 | 454 |
| Staircase residue, largest (LSB) | 0.42 | 0.52 | 0.21 | 0.66 |

At ss_cold the return figures are set by the sampler, not the switches. The top plates re-track at mid-rail through about 500 ohm, and the current that their motion drives through the arrays holds the bottom plates slightly off vcm.

The staircase residue at tt is largest at codes 35 and 92 (0.42 LSB) with the sampler's gain error, and reaches 0.34 LSB at codes 3 and 124, where the first step crosses the edges of the dummy channels. At ss_cold it is a nearly constant 0.38 to 0.52 LSB for every code more than 20 LSB from mid-scale, because both pfet dummies sit near their edge at zero input, where the reference is set. At ff_cold it reaches 0.66 LSB at codes 3 and 124.

The distortion figures are from `signoff sim signoff/pestle_sar.toml sampler_hd --corner tt,ss_cold,ss_hot,ff_cold`.

| Sampled sine | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| HD3 (dBc) | -49.8 | -38.0 | -46.8 | -54.6 |
| HD5 (dBc) | -65.9 | -44.4 | -60.9 | -63.8 |
| SNDR of the held values (dB) | 49.6 | 36.9 | 46.6 | 53.4 |

At ss_cold the path resistance rises from 68 and 125 ohm at 0.5 and 1.3 V to 494 ohm at 0.9 V, where neither lvt device is far above threshold, and the phase lag that follows sets HD3. A wider sampling gate lowers it slowly, because the select stage and the channel capacitance of the on devices then dominate, and it raises the injection and dummy capacitance with it.

### Mismatch

A configuration that includes signoff/pestle_sar.toml and adds a stretch row on sampler.inject_zero_mv with samples = 4 gave these figures with `signoff sim CONFIG sampler --samples 4 --corner tt` on seeds 1 to 4.

| Sampler at tt | Seed 1 | Seed 2 | Seed 3 | Seed 4 |
|---|---|---|---|---|
| Injection at 0 V (mV) | -0.94 | -0.005 | 0.003 | -0.17 |
| Held value in cal mode (mV) | -0.94 | -0.007 | 0.006 | -0.17 |
| Gain error (percent) | 0.55 | 0.54 | 0.56 | 0.52 |
| Common mode, cal less normal (mV) | 0.02 | -0.01 | 0.03 | 0.02 |

The offset is the same in cal mode and in conversion, so it shifts the converter's whole transfer curve and does not move the trimmed thresholds.

## Limits and open points

- The staircase residue is 0.42 LSB at tt, so the comparator may add only about 0.08 LSB of static error at tt before a staircase code moves. At ss_cold and ff_cold it is 0.52 and 0.66 LSB.
- The sampler's gain error is +0.56 percent at tt, above the 0.3 percent aimed for. The dummies that would remove it bend the DAC steps further and raise the staircase residue.
- The path resistance at mid-rail at ss_cold is 494 ohm against the 200 ohm budget in the pestle-sar architecture plan (section Budgets).
- HD3 at 19.7 MHz is -38.0 dBc at ss_cold and -46.8 dBc at ss_hot, against the -50 dBc budget in the same section. The held values alone give an SNDR of 36.9 dB at ss_cold, at the level that the specification's worst-corner ENOB row needs for the whole converter.
- Cp is 16 to 28 percent of 63u, against the 5 percent in the plan's block table, because the dummy channels are top-plate capacitance. The converter's reference must follow the Vr implied above.
- Tracking at ss_cold is within 0.05 LSB with little margin (0.033 LSB after a half-scale step and in the first SAMPLE of cal mode, 0.039 LSB at the top plates after a SAMPLE return).
- One mismatch sample of four gives 0.94 mV at zero input.
- The last sampling event (dummy_p) comes 189 ps after smp_b rises at ss_cold. The comparator clock must rise after it.
- At the cal edges the pin select and the vcm select switch at about the same time, and the bench does not measure how long the pin and vcm are connected through them.
