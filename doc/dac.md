# Sampler and capacitor DAC

The converter samples its input on the top plates of two binary capacitor arrays, one per side. The sampler connects each input pin to its top plate through a transmission gate while smp_b is low and releases it at the start of C1. The bottom plates sit at vcm during SAMPLE and are then driven to vrefp or vrefn, one bit group per cycle, by dac_switch cells. The top plates face the comparator, so the differential top-plate voltage is the residue.

Three files hold the design: xschem/sampler.sch, xschem/dac_switch.sch and spice/cdac.spice. The two schematics are leaf cells, netlisted with `make build/xschem/sampler.spice` and `make build/xschem/dac_switch.spice`. The array is hand-written SPICE and instantiates dac_switch. All figures in this document come from the schematics.

## Sampler

Each side has a pin select and a vcm select that feed an internal node (selp or seln), and a sampling gate from that node to the top plate:

| Device | Type | Size (W/L, um) | Gate | Role |
|---|---|---|---|---|
| Pin select | native nfet (nfet_03v3_nvt) | 60/0.55 | cs_b | Pin to sel node, on whenever cal is low |
| Pin select | lvt pfet, body at vdd | 80/0.35 | cs | Carries the top of the range |
| vcm select | native nfet | 45/0.55 | cs | vcm to sel node in cal mode; the width sets the cal-mode common mode (below) |
| Sampling gate | native nfet, body at vss | 22/0.58 | gn | Sel node to top plate |
| Sampling gate | lvt pfet, switched well | 10/0.35 | gp | Sel node to top plate |
| Well tie | native nfet | 0.42/0.55 | gn | pfet well to the sel node while tracking |
| Well hold | pfet | 1/0.15 | gn | pfet well to vdd in hold |
| Well diode | pd2nw, 31.5 um2, 23 um | | | pfet well to substrate |

No device keeps a channel on the top plate in hold. The top plate sees only the drains of the two sampling devices, the comparator inputs and the array.

The sampling nfet is a native device because at ss -40 C and 1.62 V no other nfet of the PDK conducts at mid-rail with a gate at vdd. A DC simulation of single 10 um devices at that corner and 0.9 V gives 315 ohm for the native (L = 0.58 um, body at vss), 1.54 kohm for an lvt nfet with its body tied to its source in a deep nwell, and 14.8 kohm for an lvt nfet with its body at vss. The native keeps conducting up to 1.3 V, so the small pfet only flattens the path resistance at the top of the range. The native needs no deep nwell, and its body stays at vss.

The native's length is set by its leakage in hold. With 0.8 V across a 24 um device, gate at vss, it leaks the following (DC simulation of single devices):

| L (um) | ss 125 C, 1.62 V | ff 125 C, 1.62 V | Resistance at 0.9 V, ss -40 C (ohm) |
|---|---|---|---|
| 0.50 | 159 nA | 1.67 uA | 90 |
| 0.55 | 15 nA | 147 nA | 115 |
| 0.58 | 4.2 nA | 40 nA | 131 |
| 0.60 | 1.9 nA | 18 nA | 143 |

At 0.58 um the held value moves by 0.11 LSB over 15 ns of hold at ff 125 C while the input swings across full scale, against 0.37 LSB at 0.55 um. Longer devices cost resistance at 1.3 V and channel charge.

The pfet's well follows the sel node while the sampler tracks, through a native tie that passes the whole input range, and is pulled to vdd in hold. Because the well sits at the source potential when the sampler opens, the charge of its drain junction is the same on both sides at every decision and does not enter the converter's gain.

### Sampling edges

Both edges come from smp_b, so their order does not depend on how the sequencer skews smp and smp_b. gn is one inverter from smp_b and turns the natives off first. gp is two inverters from smp_b and turns the pfets off one stage later. smp is not connected inside the cell. Both sides share gn and gp, so their edges are identical.

The channel charge of the sampling devices leaves a held value that grows with the input (the sampler's gain error below, about +1.5 to +2.7 percent). It is linear to within 1.4 mV at half scale. Its spread over the corners is what the gain budget pays for (see Reference).

### Cal mode

cs and cs_b are static through a frame. In cal mode the pin select opens, the vcm select ties both sel nodes to vcm, and the top plates sample vcm through the same sampling gates and edges as in conversion. In conversion the vcm select is off and loads only the sel node, so the top plates never see it.

The common mode that a calibration frame releases must equal that of a conversion frame, because the comparator's decision time, which the trims are set against, moves by several picoseconds per millivolt of common mode. The two frames differ only in the select that drives the sel node, so its width sets the difference: the sampler bench prints common_cal_minus_normal_mv, which measured -0.62 mV at tt with a 30 um select and +0.55 mV with 60 um. With 30 um every threshold after trim sat about a quarter LSB short in thresh. The select is 45 um.

### Ports and control loads

| Port | Direction | Function | Load |
|---|---|---|---|
| vinp, vinn | in | Input pins, driven from 0.9 V plus or minus Vid/2 through 50 ohm | see Results |
| vcm | inout | Common-mode reference, sampled in cal mode | two 45 um natives |
| topp, topn | inout | Top plates of the two arrays and the comparator inputs | |
| smp | in | Track while high. Not connected inside the cell. | none |
| smp_b | in | Complement of smp. Both sampling edges are taken from it. | 17 um of gate, 21 fF |
| cal | in | Cal mode while high | 6 um of gate, 7.5 fF |
| cal_b | in | Complement of cal | 12 um of gate, 15 fF |
| vdd, vss | inout | Supply | |

The loads are the charge drawn from an ideal edge at tt, divided by vdd (19 to 21 fF on smp_b at ss -40 C). An inv4 drives 21 fF with room to spare. The cell has 24 transistors and two well diodes.

## DAC switch

The cell drives one bottom plate to vrefp while up is high, to vrefn while dn is high, and to vcm while both are low. up and dn are never high together. The switches are a plain pfet (8/0.15 um) to vrefp, an lvt pfet (24/0.35 um) to vcm, and two plain nfets in series to vrefn (24/0.15 um gated by cm_b, 4/0.15 um gated by dn). No nfet conducts at 0.9 V at ss_cold, so the vcm switch is a pfet alone.

The driver has three gates, and break-before-make follows from them:

| Node | Gate | Drives | Asserted only when |
|---|---|---|---|
| home (high) | NOR of up and dn | cm_b | both requests are low |
| cm_b (high) | inverter of home (5/3.4 um) | vcm switch, vrefn series switch, up_b | a request is present |
| up_b (low) | NAND of up and cm_b | vrefp switch | up is high and cm_b has opened the vcm switch |

The vrefn path closes only when both dn and cm_b are high. The vcm switch is off once cm_b comes within one pfet threshold of vcm (about 0.45 V), while the series nfet conducts only once cm_b is one nfet threshold above vrefn (about 1 V), so the vcm switch is always off first. When a request falls, up_b rises or the dn nfet opens within one gate delay, while the vcm switch waits for home and cm_b, two gates later.

One cell drives eight units, the size of b3. The array scales it with m, driver included. Each cell loads up with 2.5 um and dn with 5.1 um of gate, so hi1 and lo1 each see 30 um (four cells in each array). The cell has 14 transistors.

| Port | Direction | Function |
|---|---|---|
| bot | inout | Bottom plate |
| up, dn | in | Switch requests from the sequencer |
| vrefp, vcm, vrefn | inout | References, each from the bench through 5 ohm |
| vdd, vss | inout | Supply |

## Capacitor DAC

Each side is one cdac instance. Every bit is one sky130_fd_pr__cap_mim_m3_1 instance of 2.85 x 2.85 um units with m = mult = N, so the kit draws the mismatch of N units. The top plate (c0) faces the comparator.

| Bit | Units | dac_switch m | Control pins |
|---|---|---|---|
| b1 | 32 | 4 | up1, dn1 |
| b2 | 16 | 2 | up2, dn2 |
| b3 | 8 | 1 | up3, dn3 |
| b4 | 4 | 1 | up4, dn4 |
| b5 | 2 | 1 | up5, dn5 |
| calibration | 1 | 1 | upc, dnc |

The port order is top, up1, dn1 to up5, dn5, upc, dnc, vrefp, vcm, vrefn, vdd, vss. By the kit's model, one unit is 18.0 fF at tt, 21.4 fF with the high cap corner and 15.0 fF with the low one, so 63 units are 1.13 pF at tt.

The kit's MIM model has no plate parasitic, so the file adds plain capacitors, each marked as an estimate. Each bottom plate gets its metal3 plate to substrate (12.4 aF/um2 and 41 aF/um of edge, 0.7 to 10.5 fF) and 4.2 fF of wire. The top plate gets 11 fF for the metal4 strap and the route to the sampler and comparator.

The top-plate parasitic Cp is every top-plate capacitance that is not MIM: the sampler's drains, the wire and the comparator input. The cdac bench measures it on each side from a b3 step after C2, read with the comparator in reset, as Cp/63u = (8/63) x dVbot/dVtop - 1, at top-plate voltages of 0.5, 0.9 and 1.3 V.

## Reference

vrefp and vrefn are vcm plus and minus vr/2, with one vr for every corner, held in benches/reference.spice. vr makes the b1 step 32 LSB of input at tt with the real comparator on the top plates. An LSB of input is 12.5 mV at the pins, which is 12.5 mV times the sampler's gain at the top plates, so the cdac bench divides the top-plate b1 step by the sampler's gain across the b1 span (inputs of plus and minus 0.4 V). That step is the input change that the b1 cap cancels, and 32 over it is the converter's gain.

The b1 step is proportional to vr, so one tt run gives vr exactly: the cdac bench prints vr_for_32_lsb = vr x 32 / b1_step_lsb. Only the tt value may be written to benches/reference.spice, and the file names the run that made it. The value depends on the comparator's input capacitance, so derive it again after the comparator or the array changes.

The sampler's charge injection adds charge to the sampled signal much as a fixed Cp does, and both scale with the MIM corner against the array. The converter's gain over the corners therefore follows (1 + (Cps + k)/C), where Cps is the part of Cp that holds input charge when the sampler opens (wire, comparator, overlaps) and k is the injection slope. Junctions whose well follows the input while tracking hold no input charge and cancel at every decision.

## Benches

The benches drive the sampler as the sequencer does. A track source with 50 ps edges behind 50 ohm feeds an inv4 that makes smp_b, and a second inv4 makes smp. clkc is the clock (50 ps edges behind 50 ohm) and smp_b through a NAND2 and an inv4, and loads the real comparator with the core's 8 fF clkc wire. cal_b and cal come from minimum inverters. Each DAC control comes from one gate (an inverter for hi1, lo1, hic and loc, a NAND2 for the rest) that loads both arrays. Every source has a 50 ps edge behind 50 ohm. Conversions are frames of SAMPLE and C1 to C4 at 200 MHz, and every held value, step and residue is read 4.8 ns into a cycle, when the comparator is back in reset. Run them from the project root:

    signoff sim signoff/pestle_sar.toml cdac sampler sampler_hd --corner tt,ss_hot,ss_cold,ff_cold --out build/NAME -j 2

One LSB is 12.5 mV differential. Every measure starts from a marker value, and a bench stops without figures if any measure finds no event.

| Bench | Figure | Meaning |
|---|---|---|
| sampler | ron_mid_p_ohm, ron_0v5_ohm, ron_1v3_ohm | Pin to top plate while tracking, from a 20 uA step out of the top plate, at 0.9, 0.5 and 1.3 V, cal select included |
| sampler | pin_load_track_ff, pin_load_hold_ff | Charge drawn through the 50 ohm source by a 10 mV step at vinp, over the step, while tracking and while holding at 0.9 V |
| sampler | track_full_step_lsb, track_half_step_lsb | Top plates against the pins at the end of a 5 ns SAMPLE after a 1.6 V and a 0.8 V differential step |
| sampler | track_to_0v8_lsb | The same after a step from -0.8 V to -0.2 V |
| sampler | track_cal_entry_lsb, track_after_cal_lsb | The same in the first SAMPLE of cal mode (from -0.4 V) and the first SAMPLE after it (to -0.8 V) |
| sampler | inject_minus_fs_mv, inject_plus_fs_mv, inject_zero_mv | Held differential value less the input, at -0.8, +0.8 and 0 V |
| sampler | inject_cal_mv | The held differential value in cal mode with +0.8 V on the pins |
| sampler | gain_error_pct | Held span over input span between -0.8 and +0.8 V, less one |
| sampler | bow_plus_half_mv, bow_minus_half_mv | Held value at +0.4 and -0.4 V less the line through the held value at 0 V with the slope between -0.8 and +0.8 V |
| sampler | common_shift_mv, common_shift_cal_mv | Held common mode less 0.9 V in normal and cal mode |
| sampler | hold_error_lsb | Change of the held value over 15 ns of hold while the input swings from +0.8 to -0.8 V |
| sampler | release_native_ps, release_pfet_ps, release_ps | smp_b at vdd/2 to gn at 10 percent and gp at 90 percent of vdd, where every input in the range has its device off, and the later of the two |
| sampler | clkc_after_release_ps | clkc at vdd/2 in C1 less the release |
| cdac | sampler_gain | Held span over input span between -0.4 and +0.4 V |
| cdac | b1_step_top_lsb, b1_step_lsb | Top-plate b1 step at zero input, and the same over sampler_gain (LSB of input) |
| cdac | conv_gain_rel_tt_pct | 32 over b1_step_lsb, less one. At tt this is zero by the choice of vr. |
| cdac | vr_for_32_lsb | The vr that would make b1_step_lsb 32 at this corner (the tt value sets the reference) |
| cdac | cp_0v5_pct, cp_0v9_pct, cp_1v3_pct | Cp as a percentage of 63u at each top-plate voltage, the mean of the two sides |
| cdac | cp_low_change_pct, cp_high_change_pct | Cp at 0.5 V and at 1.3 V against Cp at 0.9 V |
| cdac | b1_step_error_lsb | Differential top-plate error 4.8 ns after the clock edge of the b1 step (2.3 ns after the DAC moves), against the value 15 ns later |
| cdac | c2_step_error_lsb, c3_step_error_lsb | The same for the b2 and b3 step after C2, against 10 ns later, and the b4, b5 and calibration step after C3, against 5 ns later |
| cdac | held_drift_lsb | Held value at zero input in C4 less in C1 |
| cdac | return_bottom_error_lsb | Bottom plates less vcm, weighted by their caps, 4.9 ns into the SAMPLE after every cap returns from vrefp or vrefn |
| cdac | return_top_error_lsb | Top plates against the pins at the same moment |
| cdac | return_sample_error_lsb | Held value after that SAMPLE against the held value of a SAMPLE with no return |
| cdac | up_make_overlap_ps, up_break_overlap_ps, dn_make_overlap_ps, dn_break_overlap_ps | Time during which a reference switch and the vcm switch of the b1 cells both carry more than 1 uA, for each edge |
| cdac | shoot_through_ua | Largest current carried by both switches at once in those windows |
| cdac | b1_refp_peak_ma, b1_refn_peak_ma | Peak switch current during the b1 step, which shows that the overlap probes work |
| cdac | b1_switch_delay_ps, b1_input_rise_ps | hi1 at vdd/2 to up_b at vdd/2, and the 20 to 80 percent rise of hi1 into its eight cells |
| cdac | stair_residue_max_lsb | Largest residue error in C4 over the 20 staircase codes (below) |
| sampler_hd | amplitude_v, hd2_dbc, hd3_dbc, hd5_dbc, sndr_db | Spectrum of the held values of a sampled sine |

The staircase part of the cdac bench samples each code centre of the converter's 20-code staircase (codes 3, 9, 16 to 124) and drives the DAC with that code's bits in C1 to C3, as the sequencer would with a perfect comparator. It reads the residue in C4 with the fixed vr, and the log lists, for each code, the residue in LSB less the ideal residue, with no scaling of any step. A code stays exact while this error and the comparator's own error together stay below 0.5 LSB. Because the residue is read at the top plates, the sampler's gain scales it, which is at most 2 percent of the 2 LSB residue range.

benches/sampler_hd.sp samples a -0.5 dBFS differential sine of 19.6875 MHz (63 cycles in 128 conversions at 40 MS/s) with the same loads and takes the spectrum of the held values read 4.8 ns after each opening.

## Results

All figures are from the schematics. The sampler table comes from `signoff sim signoff/pestle_sar.toml sampler --corner tt,ss_hot,ss_cold,ff_cold -j 4` on the final sampler with its 45 um cal select. The sampled sine and the cdac tables come from `signoff sim signoff/pestle_sar.toml cdac sampler sampler_hd --corner tt,ss_hot,ss_cold,ff_cold -j 2` with vr = 0.8320 V and a 30 um cal select, which is off in conversion and loads only the sel node; the cdac bench at tt on the final sampler, with vr = 0.8314 V, gives vr_for_32_lsb = 0.83141 V and Cp of 3.37, 3.18 and 3.10 percent at 0.5, 0.9 and 1.3 V.

| Sampler | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Path resistance at 0.9 V (ohm) | 161 | 266 | 166 | 96 |
| Path resistance at 0.5 V (ohm) | 134 | 223 | 115 | 82 |
| Path resistance at 1.3 V (ohm) | 209 | 359 | 315 | 119 |
| Pin load while tracking (fF) | 1684 | 2141 | 1901 | 1489 |
| Pin load while holding (fF) | 448 | 464 | 393 | 440 |
| Tracking after a full-scale step (LSB) | -0.0003 | -0.053 | -0.032 | 0.0000 |
| Tracking after a half-scale step (LSB) | 0.0000 | 0.011 | 0.002 | 0.0000 |
| Tracking to -0.2 V (LSB) | 0.0000 | -0.009 | -0.002 | 0.0000 |
| Tracking in the first SAMPLE of cal mode (LSB) | 0.0000 | -0.006 | -0.001 | 0.0000 |
| Tracking in the first SAMPLE after cal mode (LSB) | 0.0002 | 0.029 | 0.020 | 0.0000 |
| Injection at -0.8 V (mV) | -17.37 | -12.88 | -11.05 | -21.51 |
| Injection at +0.8 V (mV) | 18.25 | 14.52 | 13.23 | 21.77 |
| Injection at 0 V (mV) | 0.00 | 0.10 | 0.02 | 0.00 |
| Held value in cal mode (mV) | 0.00 | -0.05 | -0.01 | 0.00 |
| Gain error (percent) | 2.23 | 1.71 | 1.52 | 2.71 |
| Bow at +0.4 V and -0.4 V (mV) | 0.18, -0.18 | 0.59, -0.73 | 1.36, -1.39 | 0.04, -0.04 |
| Common-mode shift, normal (mV) | -14.0 | -8.8 | -10.5 | -20.5 |
| Common-mode shift, cal mode (mV) | -13.9 | -9.0 | -10.3 | -19.6 |
| Cal-mode common mode less normal (mV) | +0.11 | -0.27 | +0.14 | +0.92 |
| Held value error over 15 ns of hold (LSB) | 0.004 | 0.003 | 0.001 | 0.002 |
| Release of natives, pfets (ps) | 123, 105 | 177, 153 | 144, 146 | 93, 75 |
| clkc after the release (ps) | -7 | -3 | 23 | -11 |

The path resistance at 1.3 V exceeds the 0.9 V value at the slow corners because the native weakens there and the pfet is kept small for its charge. The full-scale step still settles within 0.05 LSB at ss_cold; at ss_hot it leaves 0.053 LSB. The offset at zero input and the cal-mode value are below 0.2 mV, and the common mode in cal mode is within 0.3 mV of conversion at tt and the slow corners and 0.9 mV at ff_cold.

| Sampled sine | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Amplitude of the held values (V) | 0.772 | 0.767 | 0.767 | 0.776 |
| HD3 (dBc) | -83.1 | -66.9 | -56.6 | -79.3 |
| HD5 (dBc) | -77.4 | -76.5 | -76.5 | -76.5 |
| SNDR of the held values (dB) | 76.3 | 66.4 | 56.5 | 74.6 |

| cdac | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Sampler gain over the b1 span | 1.023 | 1.019 | 1.019 | 1.027 |
| b1 step at the top plates (LSB) | 32.73 | 32.87 | 32.90 | 32.54 |
| b1 step (LSB of input) | 32.00 | 32.26 | 32.30 | 31.68 |
| Converter gain against tt (percent) | 0.00 | -0.81 | -0.91 | +1.01 |
| Cp at 0.5, 0.9, 1.3 V (percent of 63u) | 3.45, 3.26, 3.18 | 2.99, 2.75, 2.69 | 2.79, 2.73, 2.69 | 4.09, 3.88, 3.76 |
| Cp change at 0.5 V and 1.3 V (percent) | +6.0, -2.6 | +8.7, -2.4 | +2.0, -1.5 | +5.5, -3.0 |
| b1 step error at 4.8 ns (LSB) | 0.013 | 0.027 | -0.004 | 0.007 |
| b2 and b3 step error (LSB) | 0.009 | 0.015 | 0.011 | 0.004 |
| b4, b5 and calibration step error (LSB) | 0.002 | 0.003 | 0.003 | 0.001 |
| Return, bottom plates at 4.9 ns (LSB) | -0.0001 | -0.0063 | -0.0049 | -0.0001 |
| Return, top plates at 4.9 ns (LSB) | 0.0001 | 0.021 | 0.006 | 0.0000 |
| Return, held sample (LSB) | 0.000 | 0.019 | 0.007 | 0.000 |
| Overlap of reference and vcm switches, every edge (ps) | 0 | 0 | 0 | 0 |
| Shoot-through current (uA) | 0 | 0 | 0 | 0 |
| b1 peak switch current, vrefp and vrefn (mA) | 0.76, 1.28 | 0.78, 0.64 | 0.57, 0.54 | 0.70, 2.06 |
| b1 switch delay from hi1 (ps) | 313 | 497 | 490 | 206 |
| Rise of hi1 into eight cells, 20 to 80 percent (ps) | 300 | 357 | 421 | 266 |
| Staircase residue, largest (LSB) | 0.049 | 0.61 | 0.71 | 0.60 |

At tt every staircase residue is within 0.049 LSB. At the other corners the residue grows linearly toward both ends of the range with the converter's gain against tt: at ss_cold it is +0.71 LSB at code 3 and -0.65 LSB at code 124, at ss_hot +0.61 and -0.55 LSB, and at ff_cold -0.60 and +0.60 LSB. The gain moves with the MIM corner against Cps and with the sampler's injection slope, which is smallest at ss_cold.

The b1 step error is read 2.3 ns after the DAC control starts to move, so it includes the 0.5 ns that one gate takes to drive hi1 into eight cells at the slow corners.

### Crossed corners

The sampler bench at the crossed corners, from `signoff sim benches/crossed.toml sampler --out build/h1/crossed3 -j 2`:

| Sampler | ss_cold_hv | ff_hot_lv | ss_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|
| Path resistance at 0.5, 0.9, 1.3 V (ohm) | 94, 118, 154 | 188, 216, 272 | 115, 167, 320 | 82, 96, 119 |
| Tracking after a full-scale step (LSB) | -0.004 | -0.001 | -0.003 | 0.000 |
| Gain error (percent) | 1.56 | 2.58 | 2.19 | 1.98 |
| Bow at +0.4 V and -0.4 V (mV) | 0.73, -0.77 | 0.35, -0.35 | 1.49, -1.49 | 0.06, -0.06 |
| Held value error over 15 ns of hold (LSB) | 0.000 | -0.109 | 0.001 | 0.001 |
| Release (ps) | 108 | 144 | 146 | 93 |
| clkc after the release (ps) | 0 | -18 | 23 | -11 |

At ff_hot_lv the native's hold leakage moves the held value by 0.11 LSB over 15 ns while the input swings across full scale. With a DC input the leakage has no voltage to act on, so the staircase and threshold benches do not see it.

## Limits and open points

- The converter's gain moves by -0.91 to +1.01 percent against tt, within the 1.5 percent budget. The 0.6 to 0.7 LSB that it leaves at codes 3 and 124 at ss_cold, ss_hot and ff_cold must be shared with the thresholds there.
- vr depends on the comparator's input capacitance. It was derived with the final comparator (input pair 6.5/1.15 um) and the final sampler, and must be derived again after either changes.
- In the sampler bench, whose clkc comes through only a NAND2 and an inv4, clkc rises between 11 ps before and 23 ps after the sampler releases the top plates. The sequencer delays clkc of C1 behind smp by three more inverters, and its bench puts clkc 0.126 ns (ff_cold) to 0.279 ns (ss_cold) after the release (doc/sequencer.md).
- The full-scale tracking step leaves 0.053 LSB at ss_hot, just above the 0.05 LSB that applies at ss_cold.
- The hold leakage of the native sampling gate at ff 125 C and 1.62 V is 0.11 LSB over 15 ns with a full-scale input swing.
- The isolated p-well and deep-nwell diodes of the PDK are not used. The pfet well diode (pd2nw) is modelled with its anode at vss. A kit diode whose anode moves stops ngspice's transient.
- The bench models of the DAC control gates are one small gate per control line. The sequencer's own driver sets how fast hi1 and lo1 rise, and the b1 step error at ss_hot (0.027 LSB) depends on it.
