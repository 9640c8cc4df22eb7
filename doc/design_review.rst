Design review
=============

The plan of pestle-sar was reviewed before any design work by reviewers who had
no part in it and who got only the specification and the plan. A second review
of the plan followed later. Each finding below was worked through a concrete
case; the table gives the failing case, its severity, the fix and the test or
run that covers it. The run names are those of ``signoff sim`` and ``signoff
run`` on ``signoff/pestle_sar.toml``; the unit tests are under ``tests/``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The search keeps a bit on g = 0, so each polarity ends up to one step
       short and the rounded mean adds half a step. With a step of S16/16 the
       16-LSB threshold lands near 17 LSB and codes 48 and 79 read wrong.
     - serious
     - A step per cycle (S16/40, S4/16, S1/4, bank DNL included, monotonic
       bank) and the final code (c+ + c- + 2) >> 1.
     - conv at tt (codes 16, 48, 79, 111 in staircase_exact); thresh
       error16_lsb at every corner; the delay_line and core_trim benches print
       the step of each cycle at every corner; the engine testbench checks the
       rounding.
   * - R2
     - A line biased from a bare poly resistor slows 1.6 times from ff_cold to
       ss_cold while the latch slows 2.5 times, so one 6-bit range cannot hold
       every threshold at every corner.
     - serious
     - sel[2:0] sets a base load and a step per cycle, the starving bias is a
       replica of the comparator's input device at vcm, cal_fail flags a search
       that ends at 0 or 63.
     - core_trim at every corner prints each threshold's trimmed code; conv and
       thresh print trim_code_16, trim_code_4, trim_code_1 and cal_fail.
   * - R3
     - Calibration and bisection in two netlists drew two different mismatch
       samples, so the mismatch rows passed or failed by chance.
     - serious
     - thresh runs one transient on the whole circuit: a servo measures the
       transitions with calibration held, releases it, and measures again.
     - thresh at every corner and the four mismatch samples.
   * - R4
     - abs(r_g - r_s) - T is negative for a low threshold, so a lone maximum
       fails a value that passes only by its sign and hides a threshold that
       lands short.
     - serious
     - The figure is the larger over both polarities of
       abs(abs(V_flip - V_zero) - T).
     - tests/test_measure.py and tests/test_servo.py: known answers of both
       signs, unequal polarities in both orders, a garbled servo log.
   * - R5
     - A whole-circuit calibration alone exceeded the thresh budget, and CI
       left out the core's configuration and the fault reruns.
     - serious
     - Budget by cycles (2.5 s of CPU per cycle), conv 8 min, thresh 25 min,
       CI 60 min at most on 8 cores.
     - conv and thresh print cpu_s and cpu_per_cycle_s; the README records them
       from a named run.
   * - R6
     - valid rising 4 ps later when outp wins leaves 0.36 LSB at 16 LSB after
       the polarity mean.
     - serious
     - Equal loads on both latch outputs (one sign register on one output, a
       matched dummy load on the other, see F6), a symmetric valid gate, a
       polarity delay difference below 1 ps at ff_cold.
     - The comparator bench prints t(+16 LSB) - t(-16 LSB) at every corner.
   * - R7
     - A calibration frame that returned the b2 cap to vcm inside the frame let
       a slow vcm switch at ss_cold leak the 16-LSB step into the 4-LSB test.
     - serious
     - Caps leave vcm only once in a frame, and every bottom plate returns to
       vcm during SAMPLE within 0.05 LSB at ss_cold.
     - The cdac bench at ss_cold (SAMPLE return and step settling); conv and
       thresh at ss_cold.
   * - R8
     - Calibration released the top plates through reset switches and
       conversion through the sampler, with different charge injection.
     - moderate
     - In calibration the sampler samples vcm through its own gates and the
       comparator fires in C1 as in conversion.
     - The sampler bench (injection in both modes); the sar_seq bench checks
       the calibration frames.
   * - R9
     - A decision near the clock fall let the two DAC drivers read different
       signs and lost a 16 or 32 LSB step.
     - moderate
     - The sign is registered once and both arrays take it from that register.
       Its window closes with the delayed clock, before the DAC moves; a late
       or missing valid keeps the last sign and gives g = 0.
     - The sar_seq bench, with a valid after the window and a missing valid, at
       every corner.
   * - R10
     - With one range for all cycles t(1 LSB) could fall beyond the latest
       clkt at the slow corner.
     - moderate
     - A base per cycle, valid for 0.1 LSB by 1.8 ns at ss_cold, clkt at most
       1.6 ns.
     - The comparator and delay_line benches at ss_cold.
   * - R11
     - Vr of 0.8 V instead of 0.7875 V x (1 + Cp/63u) is 1.6 percent of gain
       and moves codes 3, 99, 105 and 124 at tt.
     - moderate
     - Vr is derived once from the typical netlist so that the b1 step is 32
       LSB, and written with the run that made it in benches/reference.spice.
     - conv at tt (codes 3, 16, 111 and 124).
   * - R12
     - sar_seq had no valid port and delay_line no cycle input.
     - minor
     - Ports added (and vcm on the delay line for its replica bias).
     - The whole-circuit netlist in conv.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The engine is timed with the slow Liberty at 100 C, while -40 C at
       1.60 V is about 24 percent slower, so a path with positive slack at
       100 C can miss the 5 ns clock on a cold start.
     - serious
     - The flow must time the engine with ss_n40C_1v60 as well, with the same
       5 percent derate, and report the worse slack as slack_slow_ns.
     - None yet: the OpenROAD flow is not built. The rule is listed with the
       flow in signoff/pending.
   * - S2
     - Calibration started in mid-frame could take a frame that sampled the
       input as its first trial, end a search on a wrong code and still leave
       cal_fail low.
     - serious
     - The sequencer takes cal_en and cal_pol only at the start of SAMPLE.
       The engine asserts cal_en at an eoc edge, so the frame in flight stays
       normal, runs one trial per frame after it, and raises cal_done only when
       the next eoc belongs to a normal conversion.
     - The engine testbench starts calibration from cal_hold falling in each
       of the five phases; the sar_seq bench changes cal_en and cal_pol in C3
       of a normal frame and checks that the frame stays normal.
   * - S3
     - The engine's clock keeps running after cal_done, about 0.29 mW that the
       power row cannot see because the engine is a cosimulation model.
     - serious
     - A latch-based clock gate stops the engine's search and trim registers
       after cal_done. The routed netlist's power in that state is to be added to
       power_mw as an estimate.
     - None yet: the routed netlist comes with the OpenROAD flow. The power
       estimate is listed in signoff/pending.
   * - S4
     - The C3 and C4 voltage-comparator zeros depend on the trim, because
       the earlier cycles' g decisions choose the residue path. Zeros measured
       before calibration can therefore be wrong, and a good circuit can fail
       the threshold rows.
     - serious
     - The servo measures the three zeros after calibration, and both the
       pre-trim and the post-trim errors use those zeros.
     - tests/test_servo.py and tests/test_measure.py check the order and that
       both phases read the trimmed zeros; the thresh bench at every corner
       and sample.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The benches set Vr at every corner from a simulation of that corner,
       which hid the converter's own gain drift. Held at the tt value, the gain
       is 1.064 at ss_cold, so code 3 reads 7 and code 124 reads 120.
     - critical
     - One Vr, in benches/reference.spice, derived once from the typical
       netlist and used unchanged at every corner and sample. A lower top-plate
       parasitic keeps the gain within 1.5 percent of typical (G1).
     - conv and thresh at every corner and mismatch sample read the one Vr;
       the cdac bench prints the gain against tt at every corner with it.
   * - F2
     - The pfet dummy's channel put 92 fF on the top plate that moved from 22
       to 104 fF over the top-plate swing, so the b1 step depended on the
       sampled value and codes 16 and 111 read one off at tt.
     - critical
     - No device keeps a channel on the top plate in hold. Cp about 7 percent
       of the array at tt and flat within 15 percent over 0.5 to 1.3 V.
     - The cdac bench prints Cp at 0.5, 0.9 and 1.3 V at every corner; conv at
       tt (staircase_exact).
   * - F3
     - The sampler alone held 36.9 dB SNDR at ss_cold (HD3 -38 dBc), below the
       36.7 dB of the model row once the quantizer is added.
     - critical
     - A transmission gate with switched bodies and no series pin select.
     - sampler_hd at every corner prints hd3_dbc; the model's enob_bits at the
       worst corner once the model is built.
   * - F4
     - The pin select added 65 of the 494 ohm at ss_cold and loaded each pin
       with 1.3 to 2.6 pF while tracking.
     - major
     - A cal select that costs little resistance and load, with the same
       sampling gates and edges in both modes.
     - The sampler bench prints Ron and the pin load at every corner.
   * - F5
     - The reference run read the sampler gain before the top plates settled.
     - major
     - The reference run is gone (F1).
     - conv and thresh at every corner.
   * - F6
     - At ss_cold a valid at 2.60 ns left s hanging at mid-supply, and at 2.65
       to 2.75 ns s and its complement both read 1.
     - serious
     - One sign register with its complement derived from it, closed by a
       latch enable, with a matched dummy load on the other latch output.
     - The sar_seq bench sweeps valid from 2.40 to 2.90 ns in 10 ps steps at
       every corner and prints the undecided and equal cases.
   * - F7
     - The 16-LSB bank spanned 89 ps, and a mismatch sample ended its search at
       63 with cal_fail high.
     - serious
     - A range that holds every corner plus a 4-sigma draw of t0 and of the
       line's delay.
     - core_trim at every corner with and without a 3-sigma offset; thresh at
       the four mismatch samples (trim codes and cal_fail).
   * - F8
     - With a 3-sigma offset of 7.8 mV the 1-LSB code moved by about 0.35 LSB,
       and the truncating search added up to one step.
     - serious
     - Offset sigma below 2 mV and a rounded final code.
     - benches/comparator_offset.sp over 30 seeds; core_trim prints the codes
       with and without a 3-sigma offset; the engine testbench checks the
       rounding.
   * - F9
     - A servo flip that left its window passed as a lower bound.
     - serious
     - Windows at least 3 LSB to either side of nominal after trim, and a
       flip outside its window enters at the window's bound, which fails the
       row.
     - tests/test_servo.py and tests/test_measure.py, with a flip outside its
       window in each phase.
   * - F10
     - cal_fail failed no row, and cal_cycles counted a failed calibration.
     - serious
     - A calibration that ends with cal_fail high has not completed: conv
       prints no cal_cycles and thresh fails.
     - tests/test_measure.py (cal_fail high when cal_done rises); conv and
       thresh at every corner.
   * - F11
     - thresh ran looser tolerances than conv, and no run showed either
       converged.
     - moderate
     - One set of tolerances for both benches, shown converged against a run
       with every tolerance four times tighter.
     - ``make convergence``, recorded in the README.
   * - F12
     - The whole converter cost 10.6 s of CPU per cycle, 72 percent of it in
       the sequencer and trim registers, and calibration skipped every second
       frame.
     - serious
     - Lean logic with the trim storage in the engine, one trial per frame,
       converged tolerances.
     - conv and thresh print cpu_per_cycle_s; the README records them and the
       CI time from a named run.
   * - F13
     - The engine's clock gate is a generic latch and AND gate, and the
       interface to the trim registers is not constrained.
     - moderate
     - The flow maps the gate to sky130_fd_sc_hd__dlclkp and constrains the
       interface.
     - None yet: the flow is not built, and it is listed in signoff/pending.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A 200 ohm body-switched gate adds 31 fF per plate, so with the
       comparator input Cp is 8.6 percent of the first cut's array and the
       gain moves outside a 1 percent budget over the cap corners.
     - serious
     - Gain budget of 1.5 percent, a larger unit capacitor with a wider gate
       for Cp of about 7 percent, offset budget kept at 2 mV.
     - conv at every corner with the one Vr; the cdac bench prints Cp and the
       gain against tt.
   * - G2
     - A layout fault that moves one finger of the input pair keeps every
       device and net and is cancelled by the trim, so nothing catches it.
     - serious
     - The layout fault is unequal wiring on the two latch outputs.
     - None yet: the core layout and its faults are not built, and they are
       listed in signoff/pending.
   * - G3
     - At 4.8 s per cycle thresh alone would take 46 minutes and CI 54.
     - serious
     - Logic of about 250 MOS, trim storage in the engine.
     - conv and thresh print cpu_per_cycle_s; the README records the CI time.
   * - G4
     - Failing on any flip outside a 3 LSB window would also fail before trim,
       where an untrimmed flip can lie further out.
     - moderate
     - Before trim the windows span each cycle's residue range; after trim a
       flip outside its window enters at the bound.
     - tests/test_servo.py, with a flip outside its window in each phase and
       untrimmed flips far from nominal.
   * - G5
     - valid for 0.1 LSB at 2.3 ns in C1 against a sign window that may close
       at 2.2 ns lets a small C1 residue keep the previous sign, so +0.5 LSB
       after a negative conversion reads 63.
     - serious
     - valid for 0.1 LSB by 1.8 ns in every cycle, C1 included.
     - The sar_seq sweep; conv converts codes 63 and 64 after conversions of
       the opposite sign (mid_wrong_codes).
