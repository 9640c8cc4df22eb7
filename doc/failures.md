# Design failures

Each entry is a design failure met, with its cause and the fix that went in at the time. Later redesigns replaced some of those circuits (the sequencer's static flip-flops, the sampler's dummies and pin select, the trim registers in transistors), and the block documents describe the circuits as they are now.

## Sequencer

**First frame one cycle short.** The benches released rst_n at the clock's falling edge, while the high phase was still reaching the phase flip-flops, so the first flip-flop captured during the high phase and the first frame had three resolve cycles. The benches now release reset in the middle of the low phase, away from both edges.

**Phase register lost its place at ss_cold and ff_cold.** The thermometer was built from TSPC flip-flops whose next states came from the qb nodes of the same edge. qb switches within one gate delay of the clock, so the next flip-flop's input moved while its middle stage was still evaluating, and a frame gained or lost a cycle. The phase register now uses a static master-slave flip-flop (dffr), whose hold time is well below its clock-to-output time. TSPC stays where the input cannot move after the clock edge (the sign capture).

**Comparator clock before the sampler opened.** With clkc gated by the first phase flip-flop, clkc rose 8 ps before the sampler's control fell at tt, because the sampler control runs through a loaded inverter. clkc is now gated by smp_b itself, which puts it 0.15 to 0.30 ns after the sampler opens at every corner.

**DAC moved 1.1 ns after the clock fell.** An eight-inverter clock delay, bit latches opened by the delayed clock and a two-gate activity path put hi1 at 3.58 ns at tt. The delay is now four inverters, the bit latches follow the sign through their whole cycle (the DAC reads them only after the fall), and each activity is one NOR of latch complements. hi1 now rises at 3.3 ns at tt.

**DAC moved before a late sign arrived.** In the lean sequencer the caps switched both ways in one cycle for decisions from 2.33 ns on, at every corner, because the DAC steps began one gate after the clock fall. The counter's masters now open only after clkc has fallen, and the sign path no longer carries the dout1 pin load.

**Bit latch undecided through SAMPLE at ss_hot.** A variant closed the b1 to b3 latches together with their DAC step while the sign was still moving, and a dynamic latch cannot recover from a mid-level. The latches now close at the rising edge after their cycle.

**Dynamic latch node kicked below ground.** At ss_hot a latch node drove a 2.1 um gate in a DAC driver whose output fell at the end of the frame, and coupling pulled the node 0.5 V below ground. The latch nodes now drive only inverters.

**Long-channel counter stages as a delay.** Fine at tt, but at ss_cold the counter fell a cycle behind, with eoc still high late in C1 and wrong bits. The delay now comes from the gate-based opening of the counter's masters.

**Transient abort at ss_hot in the sequencer bench.** With default options ngspice stopped with a timestep too small at a clock edge, and removing either the arrays or the delay line from the bench cleared it. The bench now uses the converter's options, and it drives outp and outn through inverters, because 50 ohm into about 2 fF made a stiff node that rang under trapezoidal integration.

**Sweep that captured nothing at tt.** The sign window closes at about 2.43 ns at tt, so a valid sweep that began at 2.40 ns gave the window measure no event. The sweep starts at 2.30 ns.

## Time-comparator core

**Precharged nodes lifted above vdd.** The large input pair's channel charge kicked the precharged first-stage nodes up to 0.9 V above vdd when the tail switch closed. A 20 fF MIM on each node and a 4 um precharge device brought it down to about 0.25 V.

**Decisions depended on the previous cycle.** A 0.5 um precharge device left the first-stage nodes up to 40 mV short, so decisions at 0.1 LSB moved by about 40 ps at ss_cold. The precharge devices are now 3 to 4 um.

**Drain-switch preamplifier collapsed.** Its input device's gate-drain capacitance in triode shared charge with the node when clkc rose. The preamplifier uses a shared tail switch instead.

**Offset sigma of 3.5 to 8 mV.** In a standard double-tail latch, mismatch of the latch pull-up and release devices competed with a preamplifier gain of only about 2.4. Pull-up pfets gated by the first-stage nodes, in series with the cross-coupled pfets, brought it to 1.2 mV.

**Non-monotonic trim bank.** The bank's switched gate capacitors had floating bottom plates. Each bit now drives its capacitor's channel side through its own inverter.

**Negative steps at ss_hot.** The MSB capacitor settled slowly through a minimum-size driver. The driver nfets now scale with the bit, and the capacitor widths are set for equal steps.

**16-LSB code spread over about 65 codes.** Legs of the input device's own flavour tracked the comparator poorly between ff_cold and ss_hot. lvt legs and a slower logic stage brought the spread to 12 codes.

**Delays quantized to 1 ps.** Absolute-time measures keep six significant digits at about 1 us, so the benches use trig and targ measures.

**The core failed on floating top plates.** The block benches drove the comparator inputs through 50 ohm. In the converter the top plates float, and the 24/1.2 um input pair moved 0.1 V of common mode and a quarter of the residue while it evaluated, and kept a channel in reset, which added 100 to 200 fF to each top plate. Every DAC step came out about 9 percent small, and the calibration engine found g = 0 at every code, so all three searches ended at 63. The benches now load the comparator with the sampler and both arrays, and the residue is applied through the DAC. The input pair is now 10/0.5 um, and a small pfet pulls the tail to vdd in reset, so the input devices carry no channel between decisions. The b2 step now comes within 0.5 percent of 16 LSB, and the delay line's legs became replicas of the new input device.

**Reference taken with an idle comparator.** The reference run measured the b1 step with a comparator that had never been clocked, whose input devices had no channel, so Vr came out about 6 percent low. The run now plays three frames with the comparator clocked and reads the step in reset at the start of C1 and C2.

**Block benches tuned on a netlist without the stress parameters.** A scratch copy of the comparator left out xschem's sa, sb and sd of zero, and the trim codes it gave were 16 codes higher than those of the netlisted cell. Sizes are now tuned on the netlist that xschem writes.

**Offset of 2.4 to 2.6 mV with a 10/0.5 um input pair.** The kit's mismatch model has only the threshold term, so the pair's area sets the offset. The input pair is now 6.5/1.15 um, whose depletion capacitance in reset is 14 fF, and the latch takes a small share of the offset.

**The larger pair decided too slowly.** The 20 fF MIM on each first-stage node and the 6/0.6 um injector gates loaded the nodes that the smaller input current discharges. The MIM went, the injectors became short and wide, and the latch and release devices are small and weak.

**A double-tail latch with a tail-gated supply pfet gave 16 mV of offset.** The latch decided before the first-stage difference had grown. It was dropped.

**A tail capacitor for dynamic bias.** Charge sharing from the tail node at vdd lifted the tail to 0.3 V, so the pair barely conducted. It was dropped.

**Scratch netlists ran 4 percent slow.** nrd and nrs were left out of hand-made netlists, so the kit's default of 0.14/W applied. Every device carries nrd=0 nrs=0 as xschem writes them.

**C3 code spread over 33 codes.** A MIM base load follows the cap corner while the comparator does not. The base loads are MOS capacitors whose channels sit on sel0 and sel2.

**Delay line's logic part 460 ps and corner-sensitive.** Its MIM load went and its output driver was strengthened.

**Bank DNL.** With minimum pfet drivers the bank nodes did not settle after a code change, and scaled drivers then gave negative steps at the large carries. The drivers scale with the bit, and bits 3 to 5 are trimmed for equal steps.

**core_trim returned 63 for every code.** In ngspice 45 `stop when time = X` was not honoured after the first stop, so each search trial ran to the end. The bench uses `stop when time > X`.

**Polarity difference at ff_cold.** A plain gate-load dummy on outn changed the upper part of valid's edge, and the time comparator, which has no regeneration, samples inside that edge, so c+ and c- read 45 and 48. The bench's dummy is now the same cell as the load on outp, and the polarity difference is measured at three levels of valid.

**dpol16_ps printed 2.6e-11.** That was rounding noise from a mirrored netlist. It is printed unsigned and rounded.

## Whole-converter simulation

**Time comparator wrong with a 100 ps maximum step.** With the block bench's 20 ps step replaced by 100 ps, the flip codes moved by up to 20 codes and the order of the two offset polarities reversed, because the slow first-stage and delay ramps were integrated too coarsely. A charge tolerance of 1e-15 C brings the trimmed codes within 4 codes of the 20 ps run at 60 percent of its CPU time. In the whole converter at tt, the default tolerance gave a 16-LSB trim 3 codes from that of the tighter one and one more wrong staircase code, so conv uses the tighter tolerance at 1.8 times the CPU time. thresh keeps the default, because it reads the thresholds in the same run as the trim and its limits are wider.

**Timestep too small under mismatch.** Three of the four mismatch samples of the threshold bench stopped 30 to 55 ns into the run at a clock edge, with KLU reporting trouble at the sampler's cal buffer. The same deck ran without KLU. A 1e12 ohm shunt on every node (rshunt) keeps KLU's matrix regular, and its time constant on the top plates is far longer than a run.

**Two co-simulations crashed ngspice.** The engine and the threshold servo were both Icarus images, and one ngspice process can load Icarus only once, so ngspice stopped with signal 11. The servo is now built with Verilator through vlnggen. Two d_cosim instances at the same irreversible place also crashed ngspice, so the servo has its own place.

**Staircase codes 16 and 111 one code off at tt.** With every threshold trimmed, the two inputs whose C2 residue is 15.5 LSB come out one code high in magnitude, so the 16-LSB threshold acts about 0.5 LSB low in conversion frames against the calibration frames that set it. It held with the tighter charge tolerance, so it is not numerical. In the clean-clone CI run of commit ebec848, thresh at tt puts the C2 voltage-comparator zero at 31.66 LSB instead of 32 and the plus 16-LSB flip at 47.38 LSB, so the b1 step acts about 1 percent short of 32 LSB of input in conversion frames. The sampler's gain of 1.0036 at 48 LSB accounts for only about 0.17 LSB of it. The benches now set Vr for a b1 step of 32 LSB times that gain, measured in the same reference run, but the two codes stay wrong, and at ss_hot, where the reference run reads a gain of 0.981, large inputs come out one code high. The reference run drives the sampler from bench sources and the converter through the sequencer, which may be why the two gains differ. The reference run is gone: one Vr from the cdac bench at tt serves every corner, and with the redesigned sampler, comparator and sequencer and a charge tolerance of 1e-15 C conv at tt converts all 20 codes and both code-centre inputs exactly (README, Results).

## Sampler and DAC

**A plain transmission gate could not carry mid-rail at ss_cold.** At 1.62 V and -40 C, with the body effect at 0.9 V, both plain devices and the lvt nfet are nearly off. The first cut therefore sampled through a bootstrapped nfet behind a transmission-gate pin select. That is not the transmission-gate sampler that the specification lists, so the sampler went back to an lvt transmission gate (nfet 20/0.15, pfet 54/0.35) with top-plate dummies, and its misses are recorded in doc/dac.md (Ron 494 ohm and HD3 of -38 dBc at ss_cold).

**Dummies sized for zero sampler gain made the DAC nonlinear.** The dummy channels stay on in hold and act as voltage-dependent top-plate capacitance, so the b1 step moved by 0.7 LSB with the sampled value. The dummies are now sized for the smallest staircase error (pfet about 0.47 and nfet 0.2 of the gate).

**Opening both gate types together left an S-shaped error.** The pfet's charge drained back through the still-on nfet by an amount that depends on the input. An inverter chain from smp_b now opens the nfets first, then the pfets, then the pfet dummies, and a 40/20 um driver keeps the pfet gate edge fast.

**Tracking missed 0.05 LSB at ss_cold.** A minimum-size drive of smp_b and one-stage cal buffers turned the gates on late. The benches drive smp and smp_b with the sequencer's inv4, the cal buffers have two stages, and the sampling pfet and the pin select were widened.

**DAC switch shorted two references.** A 13-transistor switch that relied on thresholds overlapped vrefp and vcm by 50 to 100 ps at ss_cold and ff_cold. A NAND of up and cm_b now gates the vrefp switch, and the vrefn path is two series nfets on cm_b and dn, so a reference switch can only close after the vcm switch has opened.

**b1 settled late at ss_cold.** With one switch cell per two units, the sequencer gate drove sixteen cells at about 1 V/ns and b1 missed by 0.16 LSB at 2.4 ns. One cell now serves four units.

**Timestep too small in the cdac deck.** A 20 ps step failed at one time point for no clear reason and moved with any small change. The decks use a 25 ps step.

**Body-switched lvt gate distorted at ss_cold.** An lvt transmission gate with switched bodies and the nfet in deep nwell was the first choice for the redesign. At ss_cold both devices are barely on at mid-rail, so their channel charge reached the top plate in a way that depended strongly on the input: HD3 of -44 to -45 dBc at ss_cold and a gain error of +5.7 percent at tt. The nfet is now a native device (nfet_03v3_nvt), which measured 315 ohm at 0.9 V at ss_cold for 10 um against 1.54 kohm for the deep-nwell lvt nfet, beside a small lvt pfet whose well follows the input while tracking.

**Kit diodes stopped the transient.** Every kit diode whose anode was not at ground (pw2dn, pd2nw, pw2nd) ended the transient with a timestep too small, until its series resistance was set to zero. The sampler therefore has no deep-nwell p-well diode, and pd2nw is used only with its anode at vss.

**A parameter named ln.** A .param called ln clashes with ngspice's ln() and gave "Undefined parameter [l]". It was renamed.

**Native devices leaked in hold.** A 0.5 um native leaks 0.16 uA at ss 125 C and 1.67 uA at ff 125 C with the gate low. The natives are 0.58 um long.

**Pfet well tie left a memory between frames.** A pfet could not pull the sampling pfet's well down at low inputs, so the well carried charge from one frame to the next. The well is tied to the input through a native.

**Tracking limited by the vcm switches.** With the larger unit capacitor, tracking and the SAMPLE return were set by the bottom-plate vcm switches, a 0.7 ns time constant at ss_cold. The switches were widened.

**b1 settled short at ss_cold.** One sequencer gate drove sixteen switch cells, and the dn-gated series nfet followed its slow edge, so the b1 step was 0.21 LSB short at 4.8 ns. One cell now serves eight units, which halves the load on hi1 and lo1, and the switches are wider.

**Calibration frames released a lower common mode.** After trim every threshold sat 0.23 to 0.28 LSB short at every corner, and two mismatch samples missed the 4-LSB row at 0.5625 LSB. The calibration frames sample vcm through the sampler's cal select, and with a 30 um select they released the top plates 0.6 mV below the common mode of conversion frames at tt (sampler bench figure common_cal_minus_normal_mv), so the comparator decided 2 to 5 ps slower while the trims were set. The select now measures +0.55 mV at 60 um and +0.11 mV at 45 um (+0.14 mV at ss_cold); it is 45 um. With it the 4-LSB errors of the four mismatch samples are 0.09 to 0.33 LSB, but at tt the 16-LSB and 4-LSB thresholds still sit 0.23 to 0.375 LSB short on both polarities, so the common mode at release was not the whole cause. A calibration frame's C1 decides a zero residue, which a conversion frame never does at these inputs; whether that decision leaves the next cycle different is not checked yet.

**Stale reference.** When the comparator's input pair changed from 10/0.5 to 6.5/1.25 um, the b1 step at tt read 31.90 LSB with the old Vr. Vr is derived again from the typical netlist after any change to the top plates.

## Calibration engine

**Final code wrapped to 0.** The 7-bit sum c+ + c- + 2 overflowed when both searches ended at 63, so 0 was written instead of 63. The sum is now 8 bits wide, and its top bit selects the limit of 63.

**Engine outputs 1.26 ns late in ngspice.** d_cosim delays every output by 1 ns unless told otherwise. The view sets delay = 1p, so the clock-to-output time is the 150 ps written in the view.

**View check read no bus codes.** A `>` in the check's ngspice control code was read as an output redirect. The check uses `gt`.

**Icarus rejected parts of the first RTL.** Icarus 13 does not take `'{default: ...}` patterns or part-selects of variable-indexed packed arrays in `always_comb` loops. Those parts were rewritten with packed arrays, a generate loop and a function.

**Rail cases of the engine testbench were wrong.** The converter model compared an unsigned 6-bit code with a negative flip code, which made the comparison unsigned. The code is converted to int first.

## Core layout

**Vias missed their enclosure.** Magic's full rules found 3603 errors where metal narrower than a via missed the enclosure rule in one direction. The metal around each via is now 0.03 um (metal1) and 0.045 um (metal2 and up) wider.

**Short multi-finger devices broke their gate bars.** The PCell alternates the gate contacts of L = 0.15 um devices with several fingers and shifts their diffusion. Those devices are drawn as separate single-finger instances.

**Integer division in Tcl.** `13/4` gave fingers of 3 um. The script uses `double()`.

**A spread first floorplan.** A 116 um comparator row put 32 fF on each latch node, and 29 fF against 34 fF on the two detector nodes. The rows were reordered and the input pair moved to the lower band beside the delay line's legs.

**Comparator offset from wiring.** The comparator's zero sat at -1.09 LSB on the extracted core because pre_p saw 3.3 fF to tail against 0.9 fF for pre_n. Mirrored tracks and risers, a flipped Minn and stubs that run through the whole mirrored stack bring it to 0.09 LSB at tt.

**Compactions that made it worse.** Overlapping the n and p rows raised the wiring to 595 fF and broke the symmetry, gate vias over the rail strips raised the latch and detector loads, and valid as the middle track raised its load and skewed the latch.

**Extracted core misses its row.** The wiring slows the comparator more than the delay line. On the extracted core the trimmed codes reach 63 at tt, ss_hot and ss_cold, the zero at ss_cold lies beyond the bisection's range because the sign register reads 0 in every frame, and core_trim counts misses at tt and ss_hot. Taking the 17 fF of valid's wiring out of an extracted netlist gave no miss at tt with codes 17, 18 and 13, so the comparator's output stage and the delay line must be sized for the drawn loads. Not fixed; see signoff/pending.

**The converter fails on the extracted core.** With the extracted core in place of the schematic one, the 16-LSB trim runs out of its bank, so calibration ends with cal_fail at ss_hot, ss_cold and ff_hot_lv. The cause is the one of the core's row above. Not fixed; see converter_extracted_core in signoff/pending.

**A code holds only where it was found.** Codes calibrated at tt and then held leave the 4-LSB and 1-LSB thresholds outside their limits when the supply or the temperature moves. The engine does not track either, so doc/engine.md asks for a new calibration after a change.

**Stubs through the latch stack.** In the comparator's channel every metal2 stub ran through the whole mirrored stack of tracks, which added about 1.6 fF to each latch node. A stub in the upper channel now stops at its own track. The lower channel keeps the run-through, because without it pre_p and pre_n differed by 0.7 fF.

**Moves that cut one node and loaded another.** The latch at the axis cut 2.8 fF from each latch node but added 1.8 fF to valid, and tcomp's input devices at the axis cut valid to 8.3 fF but raised the latch nodes to 16 fF. Both raised the trimmed codes, so the device order of the first floorplan stays.

**Unequal latch loads split the searches.** With 11.9 fF on lat_p against 12.3 fF on lat_n, c+ and c- of the 1-LSB search differed by 7 codes and the zero moved to 0.16 LSB. Symmetry of the latch nodes matters more than a cut of 1 fF on each.

**Denser packing broke the rules.** A device spacing of 0.1 um and a track pitch of 0.6 um gave DRC errors and no gain in wiring. The spacing is 0.3 um and the pitch 0.7 um.

