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
       mid-conversion), whole bench (two test-mode conversions on transistors).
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
     - The unit arrays of R4. A ganged tap on the VREF string is not used, because it
       raises the hbt corner residual at 125 C beyond the reading budget. The choice is to
       be made again on simulated corner and mismatch data.
     - Open: the make target that trims mismatch samples at 27 C and reads them at -40 and
       125 C is not built yet (listed as pending).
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
     - The constants come from a committed generator (tools/fit_constants.py), to be rerun
       on the extracted ramp_pair once it is drawn.
     - Open: ramp_pair is not drawn yet (listed as pending).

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
     - Icarus testbench case that pulses start on the first clock after done; the whole
       bench gives its second start the same way.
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
     - Not built yet. When ramp_pair is drawn it gets its own configuration of kind
       analog, so that DRC and LVS gate CI, and the reading bench must use its extracted
       netlist and fail when it is absent.
     - Pending until the layout exists.
