====================================
pantherm design review findings
====================================

1 Findings on the plan
======================

The plan was reviewed before any circuit was designed, by readers who saw only the
specification, the plan and the locked limits. The table below lists each fault that they
showed, its severity, what the design does about it and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - After a conversion run falls and both oscillators stop, so the run synchronisers in
       their domains stay high and the second conversion never opens its gate.
     - Serious
     - Each oscillator domain is held in asynchronous reset while rst_n and run are not both
       high and leaves it through a two-flop reset synchroniser on its own clock. The clk FSM
       uses a four-phase handshake and accepts start only in idle.
     - Icarus testbench of pantherm_ctrl (back-to-back conversions, start while busy, rst_n
       mid-conversion), logic bench around the model (back-to-back conversions, each with
       its own wake-up wait). The whole bench holds one conversion from reset since
       power-down was added (section 4, W3).
   * - R2
     - A VREF of 1.17 V is far from the npn13G2 zero-TC point, so the drift is about
       370 ppm/C and the count overflows at 125 C.
     - Serious
     - VREF is set near 1.04 V, the kit's zero-TC point, and confirmed by the drift bench
       before the other blocks were sized. The measurement counter saturates at 8191.
     - drift bench (vref_drift at every corner), osc bench (largest mu at code 31),
       testbench case of a saturated count.
   * - R3
     - The worst-case reading error at 125 C sums to 3.3 to 4.0 C once npn13G2 curvature
       and the hbt IS corner are counted.
     - Serious
     - A and B are a minimax line over -40 to 125 C at typical, the trim aims at the
       typical part's mu at 27 C, C is 1.5 pF, and the error budget is kept at 125 C per
       corner.
     - reading bench (reading_error at -40, 27 and 125 C at every corner).
   * - R4
     - With one unit in Q1 the 10% area mismatch of every npn13G2 instance gives an
       untrimmed sigma of about 9.4 C, beyond the trim range.
     - Serious
     - Q1, Q2 and Q3 are arrays of 16, 128 and 16 separate unit instances in
       common-centroid order.
     - trim bench (trim_coverage and untrimmed_spread, 8 samples at each corner).
   * - R5
     - A dVBE ratio error also enters the PTAT share of VREF, which the VPTAT tap does not
       scale, so about 0.64 C sigma stays at 125 C after trim.
     - Serious for production, not seen by a CI row
     - The unit arrays of R4, with Q1 at eight times the current of Q2 (V1 below). A
       ganged tap on the VREF string is not used. The decision and its data are in the
       post-trim spread record (doc/records/spread.md, made by ``make spread``).
     - ``make spread``: 16 mismatch samples trimmed at 27 C and read at -40 and 125 C on the
       transistors, ramp_pair extracted.
   * - R6
     - Charge injected at each input swap shifts the high-impedance VIN nodes by about
       0.1%, which the model fed from unloaded benches does not see.
     - Serious
     - 10 uA strings of at most 75 kOhm, complementary transmission gates with half-size
       dummies, 5 pF decoupling, and period benches that discard 2 us before measuring.
     - osc bench (loaded minus unloaded VPTAT), model_agreement once the model is built.
   * - R7
     - Extraction adds delay to the comparator and phase nets, which the constants fitted
       on the schematic do not contain.
     - Margin
     - The constants come from a committed generator (tools/fit_constants.py), run on the
       typical part with ramp_pair extracted.
     - ``make test`` reruns the generator with ``--check`` and fails when
       pantherm/constants.py differs from the refit.

2 Second review cases
=====================

A second reading of the plan and the specification gave four more cases, none of them
simulated by the readers. Each is entered below with what the project did.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - A host that pulses start on the first clock after done rises finds the FSM still
       waiting for the handshake to clear, so the start is lost and the old code is read
       as new.
     - Serious
     - done is set and busy dropped only when the FSM enters idle, and done is cleared when
       a start is accepted.
     - Icarus testbench case that pulses start on the first clock after done, and the
       logic bench's back-to-back conversions.
   * - S2
     - Two swapped trim bits leave codes 12 to 19 unchanged, so rows that search for the
       best code pass while the trim procedure's code selects the wrong tap.
     - Serious
     - The trim bench applies the code that the trim procedure returns and judges that
       residual. The trim_steps bench reads VPTAT at all 32 codes and requires every step
       to rise by about 0.167%.
     - trim bench (trim_coverage), trim_steps bench (project rows trim_step_min and
       trim_step_max), pytest case of the pin order of the period deck.
   * - S3
     - The reading bench trimmed at each corner's own supply, so a supply shift of the
       period ratio was trimmed out and never seen.
     - Serious
     - The reading bench trims at 27 C with VDDA at 3.3 V and VDDD at 1.2 V in the
       corner's process, then reads at the row's temperature and the corner's supplies.
     - reading bench (reading_error).
   * - S4
     - A drawn ramp_pair with no configuration of kind analog passes every row with a DRC
       or LVS fault, and the reading row may receive the schematic.
     - Serious
     - ramp_pair has its own configuration of kind analog (signoff/ramp_pair.toml), so that
       DRC and LVS gate CI. The reading bench exits with an error when its netlist does not
       hold the extracted ramp_pair.
     - signoff run of signoff/ramp_pair.toml (DRC, LVS and the planted missing via), pytest
       cases of the netlist check.

3 Review of the first circuit
=============================

The first circuit on transistors was read as a designer reads it at a review, and it was
measured on a clean clone. A second reading worked four cases by hand from the kit's model
cards. The table below lists each finding, its severity, what the design does about it
and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - The untrimmed spread of 3.2 to 3.4 C sigma put 3 of 24 samples outside the -8.0 to
       +7.5 C that codes 0 to 31 reach.
     - Serious
     - Q1 runs at eight times the current of Q2, so dVBE doubles to about 108 mV, and the
       core's copy pair has twice the width and length. The sigma at 27 C fell to 1.36 C
       from bandgap and trim (doc/mismatch.rst) and to 1.3 to 2.1 C with the converters.
       The stretch row untrimmed_spread is still missed.
     - trim bench (trim_coverage and untrimmed_spread, 8 samples at each corner), the
       split by source in doc/mismatch.rst.
   * - V2
     - CI took 43 minutes, with about 370 time points a comparator edge.
     - Serious
     - The whole-circuit rows run first, the KLU solver is used and every period run ends
       once both clocks are counted. The points an edge are not cut at their cause, because
       every larger step tried ends in the NaN iterate of failure 5.4.
     - The CI time of each landing, with the CPU time of each bench. period_run_cost stands
       in signoff/pending.
   * - V3
     - whole at ff_hot and the trim bench's ss_cold sample 4 stopped with 'timestep too
       small'.
     - Serious
     - whole at ff_hot: the logic's run output reached the kit buffer through a 0.2 ns
       bridge edge inside one time step. The bridge now ramps over 1 ns (failure 4.12).
       The ss_cold sample 4 death is the NaN iterate of failure 5.4 and is not mended.
     - whole at every corner, trim_coverage with every sample giving a value.
   * - V4
     - mu at code 31 and 125 C was 0.9752 at ff_hot against the project row of 0.97.
     - Margin
     - The 8:1 core of V1 makes VPTAT rise 1.2% less from -40 to 125 C, and a longer VREF
       string puts VREF at 1.05 V (failure 1.6).
     - osc bench (mu_max at every corner).
   * - V5
     - The self-biased core's loop was not shown stable.
     - Margin
     - The loop bench opens the core at XMPC1's drain with double injection and prints the
       phase margin and the DC gain of the positive loop.
     - Project rows core_phase_margin (at least 45 degrees) and core_positive_gain (below
       1) at every corner; pytest of the margin arithmetic on a two-pole loop.
   * - V6
     - Wiring between the converters can pull the two oscillators into lock near
       mu = 2/3, and matching depends on the layout.
     - Serious
     - Common-centroid ramp capacitors with dummies, interdigitated charge mirrors, input
       pairs and loads split and placed ABBA, mirrored converters, VSS shields between the
       ramp tracks and decoupled VBP and VBPC (layout/ramp_pair.py). XM3X and XM4X are
       single devices, so they are not in common centroid.
     - reading_error on the extracted ramp_pair, the gain_error row of
       signoff/ramp_pair.toml, and the lock record (doc/records/lock.md, ``make lock``).
   * - V7
     - Comparator loads cross-coupled at 0.91 latch in about 5 to 12% of parts.
     - Serious
     - Cross-coupling of 0.6 with loads of four times the area, and seven tail copies to
       keep the delay under 5 ns (failure 2.5).
     - comparator bench over 50 mismatch samples at each corner (project row
       comparator_hysteresis, at most 1 mV).
   * - V8
     - Single undegenerated charge copies leave a ratio error that drifts with
       temperature after trim.
     - Serious for the post-trim spread
     - Measured at 0.74 C (-40 C) and 0.68 C (125 C) of post-trim 3 sigma on 50 samples a
       corner (doc/charge_currents.rst). That is below 1 C, so no exchange of the sources
       and no degeneration is built.
     - charge_ratio bench, and the post-trim spread record.
   * - V9
     - The trim procedure used a linear tap law on the geometric string, about 0.2 code
       off near codes 0 and 31.
     - Serious
     - The code is code_read + ln(target/reading)/ln(1 + step), and the step is the 31st
       root of the end codes' ratio after the delay correction.
     - pytest cases from a geometric part near both ends of the range, and trim_coverage.
   * - V10
     - The start-up bench could pass a dead core and carried half the bias load.
     - Serious
     - The bench starts the whole pantherm_analog with run held low and prints settle_us
       only when VREF ends between 1.00 and 1.08 V and the start-up branch carries under
       0.1 uA.
     - startup row at every corner, and the planted fault startup_disconnected, which must
       make it fail.

4 Review of the drawn converters and of power-down
==================================================

The landing that drew ramp_pair was run on a clean clone and read with the plan for
power-down, the corrected reading and the drawn core. The table below holds the findings
that power-down, the CI budget, the corrected reading, the spread after trim and the drawn
bandgap answer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Ref
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - With the tail copies off, O2 of each comparator is set only by leakage and can
       settle near mid-rail, where the output inverter draws crossbar current. ramp_pair in
       power-down with O2 started at mid-rail drew 53.8 uA at tt, and O2 stayed at 1.65 V.
       A 20 us transient from the idle state cannot see it.
     - Serious
     - XMPD in each comparator holds O2 at VDDA while RUNH is low, which covers every
       moment that pd is high. The bandgap pulls VBP, VBPC and SU to VDDA and VBN and VBNC
       to VSS, and opens the start-up keeper, whose nodes then sit at VSS.
     - pd_current at every corner, from a transient whose held nodes start at mid-rail;
       pd_current of ramp_pair alone in signoff/ramp_pair.toml and the planted fault
       o2_pullup_wrong_node, which must make it fail.
   * - W3
     - The wake-up wait counts 512 periods of the 20 MHz host clock, so a whole-circuit run
       of two conversions adds 1024 wait periods of clock edges, and the ff_hot run, 28.4
       CPU minutes already, would pass 30 minutes by itself.
     - Serious for the CI budget
     - Each whole-circuit run holds one test-mode conversion in the product's sequence,
       from reset with pd high through one start, the wait with pd low and run low, and
       the conversion, to done with pd high again. It stops two clocks after done and
       prints no figure when a step is missing. The host clock is a smooth source behind
       100 ohm that sets no breakpoints. Back-to-back conversions stay with the logic
       bench.
     - whole bench at every corner (whole_typical, whole, supply_current), its pytest
       cases on known and broken sequences, and the CI time in the design failures,
       section 5.3.
   * - W5
     - The whole bench runs pantherm_ctrl in d_cosim, which draws no supply current, so
       supply_current holds no logic current. The flow's own power report took every
       clock at 20 MHz (95 uW slow, 144 uW fast), and at its real activity the ungated clk
       domain drew 38.5 and 58.2 uW in idle, beside an analog power-down current of under
       1 uA.
     - Serious
     - Two kit clock gates (sg13g2_lgcp_1) clock the clk domain only on the edges where
       its flops can change. The flow prints the logic's power as estimates at the
       conversion's activity and in idle, and the datasheet gives the transistor figure,
       the logic estimate and their sum.
     - The flow bench's power_convert_uw and power_idle_uw (flow/run_flow.sh), the logic
       bench's gated-clock checks and the pytest cases of the flow figures.
   * - W6
     - The start-up settled in 18.05 us at ff, 3.0 V and 125 C against 20 us. VBP is the
       slow node of the core (about 8 pF of gate on the MP2 diode, slowed by the positive
       loop), and the injector let go with the core at about 30% of its current.
     - Margin
     - A quarter-copy sense holds the injectors on until the core runs near its final
       current, a second injector pulls VBPC down, and XMSI is 2 um wide. The current in
       operation is unchanged (110.68 against 110.66 uA with run high at tt).
     - startup and wake_time at every corner and at the four crossings of make crossings
       (passives and bipolars opposite to the MOS corner), and the planted fault
       startup_disconnected, which now opens both injectors.
   * - W2
     - The kit's npn13G2 subcircuit defaults to selft=1 and Magic's extraction writes no
       selft, so every extracted unit of Q1, Q2, Q3 and the dummy rings would simulate with
       its thermal node, which stalls the solver at zero current and in the cold.
     - Serious once the bandgap is drawn
     - The drawn bandgap is signed off on a netlist made from signoff's extraction by
       tools/selft_off.py, which sets selft=0 on all 232 npn13G2 instances (144 of Q1 and
       Q2, 16 of Q3, 72 dummies) and refuses a netlist in which any instance lacks it. It
       reaches signoff through the extracted key of signoff/bandgap.toml. The macro's
       benches still simulate the bandgap's schematic.
     - The pytest cases of tools/selft_off.py (one unit without selft=0, a cut-short and
       an empty netlist must fail) and the vref_code16 row of signoff/bandgap.toml at every
       corner on that netlist.
   * - W4
     - The planned corrected law A·mu + B + C·(mu - mu_c)² spans only 1, mu and mu², so
       A, B and mu_c can move together without changing any reading and its fit is
       singular. With A and B kept at the minimax line, a squared term of one sign cannot
       lower the line's equal-ripple residual of about 0.4 C.
     - Serious
     - The corrected law is T = c0 + c1·mu + c2·mu², a minimax fit of its own made by
       tools/fit_constants.py at 13 temperatures from -40 to 125 C on the typical part
       (bandgap and trim schematic, ramp_pair extracted). Its worst error there is
       0.042 C against 0.403 C for the line, whose A and B stay a fit of their own. The
       host reads it with ``python3 -m pantherm.reading``.
     - The pytest cases of the quadratic fit and of the reading command (a known
       quadratic part, garbled and out-of-range results), the constants check in CI,
       the project row reading_error_corrected at -40, 27 and 125 C at every corner, and
       the planted fault corrected_square_sign, caught by the law's own pytest case.
   * - W7
     - Each input swap kicks VPTAT and VREF by up to about 3 mV on their 5 pF of
       decoupling, and the kick scales with each comparator's delay, so it spreads with
       mismatch and corner.
     - Margin
     - None on the comparators. Period runs with mismatch on the 62 comparator devices
       of the extracted ramp_pair alone (8 seeds at tt, each trimmed at 27 C) leave a
       sigma of 0.09 C at -40 C and 0.16 C at 125 C, which holds their offset, delay and
       kick together, against 0.50 C from bandgap and trim at 125 C. The mean of VPTAT
       and VREF over a period run sits 0.06 to 0.16 mV below the operating point, 0.03 C
       of reading or less, which the constants hold. The cure of the spread took the
       larger sources (a ganged VREF tap for the Q1 and Q2 arrays, and charge copies of
       four times the gate area).
     - The split by source in the bandgap mismatch note, section 7 (``make split``), and
       the record "Reading spread after one trim" at tt, ss_cold and ff_hot
       (``make spread``).
