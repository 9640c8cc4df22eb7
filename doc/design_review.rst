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
     - Equal loads on both latch outputs (the sign is captured by two matched
       flip-flops, one on each output), a symmetric valid gate, a polarity
       delay difference below 1 ps at ff_cold.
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
     - The benches measure the b1 step and the sampler's gain of the simulated
       netlist, with mismatch off, and set Vr so that the b1 step is 32 LSB of
       sampled input.
     - conv at tt (codes 3, 16, 111 and 124) and its reference_vr and
       sampler_gain figures.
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
       The engine asserts cal_en at an eoc edge, discards the frame in flight,
       reads a trial every second frame, and raises cal_done only when the next
       eoc belongs to a normal conversion.
     - The engine testbench starts calibration from cal_hold falling in each
       of the five phases; the sar_seq bench changes cal_en and cal_pol in C3
       of a normal frame and checks that the frame stays normal.
   * - S3
     - The engine's clock keeps running after cal_done, about 0.29 mW that the
       power row cannot see because the engine is a cosimulation model.
     - serious
     - A latch-based clock gate stops the engine's search registers after
       cal_done. The routed netlist's power in that state is to be added to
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
