==========================
pantherm design failures
==========================

Each failure met while the first circuits were designed is listed with its cause and its
fix, block by block.

1 Bandgap and trim
==================

1.1 HBT temperature limit gave NaN
   The drift run reported that the temperature limiting function received NaN. The kit's
   npn13G2 default of self-heating on (selft=1) caused it. Every unit is now instanced with
   selft=0. Each unit dissipates under 0.5 uW, so its own heating is a few millikelvin.

1.2 Start-up keeper drew 2 uA
   A single 0.3u/50u NMOS keeper was sized at a 0.3 V drain but saturates at 3.3 V. It is
   now a stack of eight devices and draws 0.25 uA.

1.3 Start-up too slow with larger mirrors
   PMOS mirror units of 8u/32u, tried to cut mismatch, put eight times the gate area on
   VBP and made a slow pole at 2.5 uA, so VREF settled only after 23.3 us. The units went
   back to 4u/8u, which settle in 6.3 us at tt.

1.4 Trim step loop lost its results
   Each op in the control loop of the trim step bench opens a new plot, so vectors made
   with let disappeared, and a result named vptat clashed with the node of that name. The
   results are now kept in the const plot under their own names.

1.5 Untrimmed spread beyond the trim range
   With Q1 and Q2 at equal currents dVBE was 54.8 mV, and the arrays (2.6 C), the core
   mirror (1.4 C) and the NMOS pair (1.1 C) gave an untrimmed sigma of 3.2 C from bandgap
   and trim alone, so 3 of 24 trim bench samples read outside the trim range. Q1 now runs
   at eight times the current of Q2, which doubles dVBE, and XMP2 and XMPC2 are twice the
   copy pair's width and length. Bandgap and trim alone give 1.36 C at every corner (24
   seeds, operating point, schematic). The sigma split is in the bandgap mismatch note.
   Through the converters the untrimmed sigma is 2.06, 1.32 and 2.00 C at tt, ss_cold and
   ff_hot, and every sample that runs trims to within -0.25 to +0.22 C (trim bench,
   schematic, 8 samples a corner, of which ss_cold sample 4 stops as in 5.4).

1.6 Period ratio at code 31 above 0.97
   With VREF at 1.04 V, VPTAT/VREF at code 31 and 125 C was 0.9748 at ff_hot, while VPTAT
   at code 0 and -40 C was already down to 0.545 V, so the string ratio alone could not
   move. The 8:1 core makes VPTAT rise 1.2% less between -40 and 125 C, and the VREF
   string, 308u long, puts VREF at 1.05 V. The osc bench now gives 0.9615 at ff_hot,
   0.9564 at tt and 0.9488 at ss_cold with VPTAT at code 0 and -40 C at 0.548 V or more
   (osc bench, schematic), and the drift is 9.0 to 20.0 ppm/C (drift bench, schematic).

1.7 Start-up bench passed a dead core
   The settle time was taken against VREF at 60 us, whatever its value, and the bench
   loaded VBP and VBPC with half the macro's copies. The bench now starts the whole
   macro with run low and prints the settle time only when VREF ends between 1.00 and
   1.08 V with the start-up branch below 0.1 uA. The larger XMP1 puts about 1150 um2 of
   gate on VBP, and the whole macro settles in 13.6, 12.7 and 15.6 us at tt, ss_cold and
   ff_hot (startup bench, schematic). A planted fault that disconnects the start-up
   branch leaves VREF at 6 mV and the row without a figure.

1.8 Loop gain with the wrong sign
   The first arithmetic of the loop bench took the current-injection ratio with the sign
   of the voltage ratio. On a known loop (return side of 1 kohm, forward load of 10 kohm,
   gain -2) it gave a return ratio of 2.47 against 1.82. The current ratio is now the
   current into the return side over the current into the forward side, and the
   pytest cases hold the known loops in both signs.

1.9 Start-up at ff, 3.0 V and 125 C
   At the crossing of the fast process with the low supply and the hot end (passives and
   bipolars at wcs), the whole macro took 20.35 us to settle, against 20 us (make
   crossings, startup bench, ramp_pair extracted). The start-up injector XMSI is now 4u
   wide instead of 1u, which gave 18.05 us there and 16.2 us at ff_hot in a scratch copy.
   It is off once the core runs, with under 0.001 uA left, but it moves the constants in
   their seventh digit, so they were refit.

1.10 Start-up set by the VBP pole and an early hand-over
   The crossings record gave a settle time of 18.05 us at ff, 3.0 V and 125 C. VBP is the
   slow node of the core: about 8 pF of gate (4.1 pF of XMP1, 3.1 pF of the 24 copies) on
   the 5.7 uS of the MP2 diode, slowed by the positive loop, settles with a time constant
   of about 3.4 us there. The injector let go once the full-copy sense carried the 0.17 uA
   of the keeper, with the core at about 30% of its final current, and it reached VBP only
   through MN2, whose current R1 holds near 6.5 uA. The core then took 14 us to settle by
   itself. A quarter-copy sense alone gave 14.2 us, removing the bias decoupling alone 16.7
   us, and a quarter-copy sense with a direct pull on VBP 15.0 to 16.8 us, because the
   hand-over there still comes at about a quarter of the current. A strong pull on VBPC
   with the 4u injector overshot the core current to 2.6 times its final value at ss, 3.6 V
   and -40 C (scratch runs). The sense XMSS is now a quarter copy, a second injector XMSP
   pulls VBPC while SU is low, and XMSI is 2u wide. The start-up bench gives 10.93, 9.35
   and 7.77 us at tt, ss_cold and ff_hot and 9.70 to 11.72 us at the four crossings, and
   the wake-up bench 8.21 to 11.04 us at the same seven corners (ramp_pair extracted). The
   supply current with run low at tt is 122.98 uA as before and with run high 110.68
   against 110.66 uA (scratch run of the macro with run high). The planted start-up fault,
   which opened only the drain of XMSI, would now leave XMSP to start the core (17.2 us at
   ff, 3.0 V and 125 C in a scratch run), so it opens both.

1.11 Full trim of the PTAT current beyond the trim range
   A VREF tap that scales the PTAT share of VREF by the whole VPTAT step lets the trim
   correct the PTAT current itself, which cancels the slope error that an area error of Q1
   and Q2 leaves after trim. In operating-point runs of bandgap and trim (schematic, seeds
   1 to 16 at tt, each trimmed to its nearest code) the sigma at 125 C fell from 0.58 to
   0.28 C, and at -40 C from 0.36 to 0.18 C. Each code then moves the reading by only 0.62
   of the VPTAT step, so codes 17 to 31 reach about 4.8 C at 27 C in place of 7.7 C. Seed 1
   at ss_cold reads -4.9 C at 27 C from bandgap and trim alone, before the converters add
   their share, and would fall outside the range. The tap now takes 0.6 of the VPTAT step,
   which keeps 0.77 of the reach (0.46 and 0.22 C of sigma in the same runs).

2 Converters
============

2.1 Comparator too slow
   The first comparator, a mirror-load pair with a class-A second stage, took 13.7 to
   16.8 ns, because its high-impedance nodes slewed from a clipped rail and Miller
   capacitance added to it. Diode loads cross-coupled at 0.91, a minimum-size push-pull
   second stage and a fifth tail copy bring the delay to 4.6 to 4.9 ns.

2.2 Positive feedback rejected
   Cross-coupling at 1.05 to 1.2 regenerated slowly (16 to 23 ns), and hysteresis would add
   to both half-periods instead of cancelling with the chop. The loads stay below unity
   cross-coupling.

2.3 Kickback on VPTAT
   VPTAT was pulled down by 0.056%, about 8 nA from VIN, because the swap controls were one
   gate apart and the + input joined VIN and a grounded ramp at once. Non-overlapping
   selects from a cross-coupled NOR pair bring the shift to -0.006 to -0.028%.

2.4 Make-before-break overlap
   Four slow stages in the overlap path added about 1.5 ns to the loop delay, and two
   ordinary inverters gave too little overlap for regular oscillation. Two long-channel
   inverters give about 1.5 ns of overlap.

2.5 Comparator loads close to a latch
   The diode loads of 0.33u/0.45u, cross-coupled at 0.91 by minimum devices, had about
   18 mV of threshold sigma each, so unity loop gain, and with it hysteresis, lay only 1.2 to
   1.6 sigma away. The cross-coupling is now 0.6 (0.4u/0.9u against 0.66u/0.9u), with four
   times the load area. The weaker regeneration is made up by seven tail copies in place of
   five. Over 50 mismatch samples at each corner the comparator bench gives at most
   0.182 mV of hysteresis (ss_cold, of which about 0.08 mV is the delay at the 10 mV/us
   sweep) and 3.33 to 4.11 ns of delay (comparator bench, schematic).

2.6 Comparator second stage floating in power-down
   With the tail copies off, O2 is set only by the leakage of XM6 and XM8. ramp_pair with
   its bias at VDDA, its inputs at ground and O2 started at mid-rail drew 53.8 uA at tt
   after 2 us, with O2 still at 1.65 V (scratch run). XMPD, a minimum PMOS on O2 whose
   gate is the converter's RUNH, now holds O2 at VDDA while run is low. The power-down
   bench of ramp_pair then reads 2.3, 1.9 and 61 nA at tt, ss_cold and ff_hot, and 34 to
   82 uA with the hold drawn on P1 instead (signoff run of signoff/ramp_pair.toml,
   extracted). The extra load on O2 lengthens each half period by about 0.6 ns and moves
   mu from 0.703581 to 0.703781 at tt and 27 C (one period run), while the power-down
   switches of the bandgap alone move it by 1e-6. The constants take the shift up when
   they are refit.

2.7 Corrected law at the slow corner
   The corrected law reads the nominal part at ss_cold, 125 C 0.73 C low, against the
   ±0.5 C of the project row reading_error_corrected, while the line reads it 0.39 C low
   and 0.53 C high at -40 C (signoff sim of the reading bench at ss_cold, schematic with
   ramp_pair extracted, constants refit on the ganged VREF tap and the larger charge
   copies). The trim at 27 C removes a gain error only. At ss_cold the period ratio rises
   more slowly with temperature than on the typical part, which fits a comparator delay
   share about 0.008 above the typical 0.039 (slower comparators at ss, read at 3.0 V),
   because mu = (x + d)/(1 + d) compresses the slope of x by 1/(1 + d). The line's own
   curvature residual of the typical part (+0.40 C at 125 C) happens to offset part of it,
   and the corrected law takes that residual out, so its error at the slow corner grows.
   First attempt, the law as fitted.

   The osc bench of the clean-clone CI of fad61fd does not bear out the delay share as the
   cause. Its half-period law gives a delay of 36.1 and 31.5 ns at ss_cold (-40 and 125 C), 29.5 and
   27.0 ns at tt and 22.7 and 23.9 ns at ff_hot, but as a share of the VREF half-period
   that is 0.0345 and 0.0508 at ss_cold against 0.034 and 0.0525 at tt, which moves the
   reading at 125 C by under 0.1 C. The tilt of VREF does fit. In the VREF sweep at code 16
   (record "VREF against temperature", made before the ganged tap) VREF rises by 0.77 mV
   from 27 to 125 C at ss_cold and falls by 0.98 mV at tt, a difference of 0.17 % that
   lowers mu at 125 C by about 0.0016, or 0.67 C. The hbt corner shifts VBE, and with it
   the PTAT share at which VREF is flat, and a gain trim at 27 C cannot see that. The
   ganged VREF tap adds to it at ss_cold, whose nominal part trims to code 21, where the
   PTAT share of VREF is 0.5 % above code 16's. This split is an estimate from those two
   records, not a run of its own. A cure must flatten VREF at the slow corner or move the
   VREF tap against the VBE shift, and it must keep the gain the ganged tap gives against
   the area error of Q1 and Q2 (failure 1.11). The law stays a fit on the typical part.

   Operating points of bandgap and trim with one corner setting at a time (schematic,
   typical part, tools/split_spread.py ops with --set, read at the exact code through the
   corrected law, bandgap mismatch note section 7.6) put the cause in the bipolar corner. Against tt at 125 C the hbt wcs models
   alone read 1.26 C low, the wcs resistors alone 0.44 C high (their lower PTAT current
   lowers VBE3), and the ss MOS models and VDDA of 3.0 V move the reading by under 0.1 C
   each. The whole ss_cold setting gives -0.90 C on these operating points, of which the
   converters take back about 0.3 C in the reading bench. The IS of the hbt wcs models is 0.74
   of the typical one, which raises VBE3 by 8.7 mV at 27 C in proportion to absolute
   temperature. A gain trim at 27 C leaves such a shift of VBE as a slope error, and the
   ganged VREF tap enlarges it by 1/(1 - 0.6 p), about 1.3, where p = 0.38 is the PTAT share
   of VREF.

   Second and third attempts, a smaller and a negative PTAT share on the VREF tap. The VREF
   string was regenerated with the share of each code at 0 and at -1 times the VPTAT step (the
   taps kept at code 16, the string reversed for the negative share), the ratio step of the
   constants scaled to match, and the reading bench run at ss_cold and 125 C (signoff sim,
   schematic with ramp_pair extracted, 5.3 minutes of CPU each). With a share of 0 the part
   trims to code 20 and the corrected law reads it 0.54 C low, still outside the row. With a
   share of -1 it trims to code 19 and reads 0.12 C low, within the row. The same shares
   applied to the tap voltages of 16 mismatch samples at each corner (operating points of
   tools/split_spread.py ops --seeds 16 --groups all, with each VREF tap's offset from code
   16 scaled by the share over 0.6, which is exact for a linear string) raise the post-trim
   sigma at 125 C from 0.38 to 0.41 C at a share of 0.6 to 0.54 to 0.64 C at 0, and to 0.72
   to 0.80 C at -1, because the Q1 and Q2 area error is then no longer taken out of VREF.
   On the same operating points the 3 sigma band of the slow corner at 125 C reaches -2.9 C
   with a share of -1 against -2.2 C with 0.6 (the spread record, which holds the converters,
   gives -1.8 C with 0.6), and the typical corner's sigma doubles. The share
   stays at 0.6, because it serves every trimmed part, and the row stays unmet at the slow
   corner with its best figure, -0.73 C. A cure needs a second, independent degree of
   freedom against the VBE shift of the bipolar corner (a VBE trim beside the gain trim, which
   a single insertion at one temperature cannot set), or a ΔVBE accurate enough that the tap
   can follow VBE instead of the area error of Q1 and Q2.

   After the comparator loads became series pairs of full-width halves (failure 6.14) and
   the constants were refit (commit 58acf51), the reading bench meets the row at all nine
   points (signoff sim of the reading bench at every corner, commit fe48e0c, schematic with
   ramp_pair extracted): -0.04 to +0.35 C at tt and ff_hot, and -0.39 C at ss_cold and
   125 C. The slow corner's period ratio now falls 0.13 % short of the typical one at 125 C
   (0.15 % before), and its nominal part trims to code 22, whose rounding reads +0.10 C at
   27 C where code 21 read -0.10 C. About 0.13 C of the margin at 125 C is therefore the
   rounding of the trim code, and the VBE shift of the bipolar corner remains the largest
   term.

3 Logic
=======

3.1 Unknown-output check always fired
   Icarus returns 1 from $isunknown on a concatenation, so every clock was flagged. The
   testbench compares a reduction of the outputs with 1'bx instead.

3.2 Reset never applied in the testbench
   rst_n started at 0, so no falling edge reached the flops and they stayed unknown. The
   testbench now starts rst_n unknown and drives it low at time 0.

3.3 Hold repair stopped in the flow
   The first flow run stopped in the repair after clock tree synthesis with RSZ-0060
   (maximum buffer count) after adding 102 hold buffers, with 67 endpoints short of hold
   by up to 0.132 ns at the fast corner. A clock uncertainty of 0.25 ns applied to hold as
   well as setup, on top of a hold margin of 0.1 ns. The uncertainty is now 0.25 ns for
   setup and 0.05 ns for hold, with HOLD_SLACK_MARGIN 0.05, and the repair finds no
   violation (hold slack +0.066 ns at the fast corner, flow bench).

3.4 Logic power at the constrained activity
   The flow's power report takes every clock at its constrained 20 MHz, so it gave 95 uW
   at the slow corner and 144 uW at the fast one, although the oscillator domains run near
   1 MHz. The flow now sets the activity of each clock and prints the power of a
   conversion and of idle (flow bench).

3.5 Clock power of the clk domain
   At the conversion's activity the clk domain took nearly all of the logic's power in the
   clock pins of its 32 flops, which ran at 20 MHz in idle and through the whole count. With
   one kit clock gate (sg13g2_lgcp_1) closed in idle the estimate was 0.61 uW (slow) and
   0.58 uW (fast) in idle, against 38.5 and 58.2 uW with the gate open, but still 40.9 and
   61.8 uW in a conversion. A second gate within the first now clocks the sequence flops
   only on the edges where they can change, so only the synchronisers run through the
   count. A conversion then takes 14.1 and 21.4 uW and idle 0.62 and 0.58 uW (flow bench).

3.6 Clock tree ahead of two gates
   Two gates side by side on clk gave the clock tree synthesis a net of two sinks, and it
   built three sg13g2_buf_4 there, which ran in idle and raised the idle estimate from
   0.61 to 3.17 uW at the slow corner. The sequence gate is now fed by the busy gate, so
   clk drives a single gate and gets no tree.

3.7 Power report with the clocks stopped
   Case analysis on the oscillator clock ports crashed OpenROAD's power report (signal 11
   in Power::findActivity), and case analysis on a gate's enable left the gated clock at
   the full clock activity. For idle the oscillator clocks are deleted and their ports and
   both gate enables are held with set_power_activity, which stops the gated clocks in the
   tool's propagation.

4 Benches
=========

4.1 Timestep too small at comparator edges
   Transients stopped with 'timestep too small', at -40 C inside the bandgap's npn13G2 units
   and elsewhere at vbpc, when a step landed inside a comparator edge. The ramp_pair alone
   failed the same way. The options trtol=1 and rshunt=1e12 (1 pA at most on any node),
   set for every bench, cure it and also let the whole-circuit deck find its operating
   point. A gmin of 1e-10 also worked but loads the junctions, so it was not used.

4.2 Operating point lost ahead of the transient
   A period deck that ran op before tran saw the transient's own DC solution fail at 75 C
   after the op had converged. The period decks now take the transient's operating point
   and read VPTAT and VREF from its first point.

4.3 Step size and period accuracy
   Without trtol=1, steps of 5 ns moved mu by 0.35%. With trtol=1, a 10 ns step limit and a
   1 ns limit give mu within 6e-7 of each other at 27 C, so the period decks use 10 ns.

4.4 Supply integral failed
   ngspice's meas in control mode does not accept par(), so the supply current sum of the
   whole-circuit deck is built with let first.

4.5 Edge count off by one
   With 1 ns steps, counting exactly at the ends of the gate window gave 63 periods instead
   of 64. Both ends of the count window are moved 100 ns past the gate edges.

4.6 No operating point at ss and 3.0 V
   The period decks of the reading and trim benches found no DC solution at ss, 27 C and
   3.0 V, and the run stopped with 'transient op failed'. A 1 ohm source resistance on
   each supply cured the trim runs, and starting guesses (.nodeset) for VBP, VBPC, E3,
   VREF and VPTAT cured the reading run. The converged values differ from the guesses.

4.7 Figures were not found
   Benches printed drift.tc_ppm and similar names, and signoff reported that no line
   'tc_ppm = number' was printed. Signoff adds the bench name itself, so every bench
   prints the bare figure name.

4.8 Idle VPTAT not found in the osc bench
   With the osc bench's step limit raised from 1 ns to 10 ns (see 4.3), the average of
   VPTAT over 10 to 19 ns, before run rises, found no time point and voided the run. The
   run-low VPTAT is now read from the operating point, which is the same state.

4.9 Planned stop read as a failure
   The period decks end the transient once both clocks have made five rising edges after
   the discard, which cut single period runs on the schematic, outside CI, by 16% at tt
   and 27 C and by 25% at ff and 125 C, with mu unchanged to 2e-7. ngspice reports that
   stop as 'tran simulation interrupted' after a doAnalyses line, which reads 'Too many
   iterations without convergence' when the stop falls in a rejected step. Both lines are
   accepted only just after the stop's own message, and any other such line still fails
   the run.

4.10 Comparator bench bias leg
   The first comparator bench drove the lower device of its bias leg from VBPC instead of
   VBP, so the copies carried 1.58 uA in place of 2.5 uA and the delay read about 1.2 ns
   long. The leg now repeats the bandgap's output leg, and the charge_ratio bench, which
   shares it, reads 2.50 uA a copy.

4.11 Behavioural comparator stepped over
   The known hysteretic element of the comparator bench test first had no charge state, so
   the solver took 50 ns steps straight across its edges and the delay read 26 to 33 ns.
   Its delay is now an RC, which the step control follows.

4.12 Whole circuit at ff_hot
   The whole-circuit transient at ff_hot stopped with 'timestep too small' at the run
   level-up (node runlb) when run rose at 2.03 us. The logic's run output reached the kit
   buffer through a bridge ramp of 0.2 ns that began inside an analog step, so the buffer,
   the run level-up and both phase drivers switched within one Newton solve, which diverged
   as described in 5.4. The bridge now ramps over 1 ns, and the buffer still gives run its
   own edge. The whole bench at ff_hot now meets its rows (code error +0.111 count, supply
   131.4 uA, whole bench, schematic).

4.13 Period run ended before the slower clock
   With ramp_pair extracted, the reading run at ss_cold and 125 C reached its latest end
   after four reference periods of 1.28 us, because that end allowed 1.6 us at 27 C,
   scaled with the PTAT current, for the slowest period. It now allows 2.0 us. The run
   then read -0.008 C (reading bench, ss_cold, 125 C, ramp_pair extracted).

4.14 Noise analysis under KLU
   .noise stops with 'Noise simulation is not (yet) supported with option KLU', which the
   sign-off options set for every bench. The noise decks set '.option sparse', which
   overrides it for those runs only.

4.15 Repeated noise source names
   The PSP103 build names two of its noise sources 'flicker', so a raw-file reader that
   rejects repeated vector names failed. The reader keeps the second as 'flicker#2'.

4.16 Noise integrated on a linear grid
   Integrating the charge-current noise on a linear frequency grid missed the steep
   low-frequency part, and one edge's charge jitter read 1055 ps instead of 98 ps. The
   integration now uses a logarithmic grid of 1000 points a decade, and a test fails if
   the weighting above 20 over the window is doubled.

4.17 Typical header rewritten by parallel callers
   pantherm.sim.typical_inputs rewrites build/fit/header.spice and cells.spice at every
   call. Three scratch runs that called it at once gave one ngspice run a half-written file
   ('unknown subckt'). A parallel caller must call it once before its workers start, as
   tools/fit_constants.py does. The sign-off benches use the header that signoff writes.
   The model bench's three period runs of one point share a folder, so run_ngspice
   replaces .spiceinit whole and never leaves it half-written for a run that starts.

4.18 Planted fault no longer applied
   The power-down port added PD to the bandgap line of pantherm_analog, which the patch of
   the swapped top-level trim pins holds as context, so the patch failed to apply and the
   fault aimed at model_agreement could not run. The patch now carries the new line.

4.19 Inner nets of the extracted ramp_pair from a macro deck
   signoff renames a probe such as v(xdut.x1.n) to the flat net of an extraction only
   where the deck instantiates the drawn cell itself. The power-down bench, which
   instantiates pantherm_analog, stopped with '.ic syntax error' on
   v(xana.xramp.xconvp.xcmp.o2). It names the flat net (xana.xramp.xconvp_xcmp_o2), which
   exists only in the extraction, so that bench cannot run with --schematic.

4.20 Largest mu read against the code-0 VREF period
   The osc bench divided the PTAT period at code 31 by the VREF period at code 0, which
   held while VREF did not depend on the code. With the ganged VREF tap VREF rises by
   1.6 % from code 0 to code 31, and mu_max read 0.9704 at ff_hot and 125 C against the
   row's 0.97 (clean-clone CI after the ganged tap). The code-31 run now times two VREF
   periods as well, and the bench gives 0.9560 there, with VREF at 1.0386 V at code 0
   and 1.0551 V at code 31 (`signoff sim` of the osc bench at ff_hot, schematic with
   ramp_pair extracted). The bench's test now gives its known VREF clock a different
   period at each code.

4.21 Time reversal between the logic and the analog
   The whole-circuit run at ss_cold printed 'Error: time reversal (0.000115115024 ->
   0.0001151146218) in Icarus Shim VPI', so its rows had no figure, although the
   conversion itself was sound (code 35, code error -0.067 count, supply 75.9 uA, whole
   bench at ss_cold, schematic with ramp_pair extracted). d_cosim runs the logic only up
   to a time point that ngspice has accepted, so every output of the logic appears in the
   past. With the model's default delay of 1 ns, an output further back than that made
   ngspice redo the analog step to just past the output. Run fell at 115.115 us, the
   redone step was cut again, and the logic was then 0.4 ns ahead of the analog. The
   d_cosim delay is now 12 ns, above the largest time step of 10 ns, so every output is
   sent forward and no step is redone for it. The same run then ends without the error,
   with code error -0.067 count, supply 75.9 uA and 59,856 time points against 59,841
   (`signoff sim` of the whole bench at ss_cold, schematic with ramp_pair extracted).

4.22 dVBE over VT as the bandgap's own row
   The first row of the drawn bandgap judged dVBE of Q1 and Q2 over VT, which was expected
   to sit at ln 64 at every corner. It was 4.258 at tt, 4.211 at ss_cold and 4.331 at
   ff_hot (bandgap bench, schematic), so it missed its upper bound of 4.3 at ff_hot, and
   its spread of about 3% hides the 1.5% that a lost Q1 unit adds. The row now judges the
   VREF string top at code 16, which spans 1.0458 to 1.0534 V at the three corners
   (extracted), while a lost Q1 unit raises it by 5 to 9 mV.

5 Open failures
===============

5.2 Parts outside the trim range
   Mended, see 1.5.

5.3 CI time
   A whole-bench run takes 35 to 55 minutes of one core, because each comparator edge
   takes about 285 time points at about 9 ms a point. The full CI runs took 48 and 70 minutes
   against the 30 minute aim. The KLU solver (10 to 15% less CPU and mu equal to 1e-7 in
   single period runs at tt and 27 C, ss and -40 C and ff and 125 C, outside CI), the
   end of each period run once its periods are counted (see 4.9) and a 10 ns step limit
   in the osc bench cut the period runs. A clean-clone CI run of commit b530c65 then took
   1411 s (144 minutes of CPU), within the 30 minute aim, with the whole-bench run at tt,
   23.5 minutes, as the longest. About 280 points an edge remain (see 5.4), so this is
   met but not mended at its cause.

   With the extracted ramp_pair, the comparator bench (50 samples at each corner), the
   loop and start-up benches of the whole macro and the constants check beside the first
   sign-off, the clean-clone CI runs of commits 038d380 and db4cb12 took 34.6
   and 38.2 minutes, against the 30 minute aim. The whole-circuit run at ff_hot, 36.9
   minutes, is the longest. The points an edge are still not cut at their
   cause. Not mended.

   A profile of a whole-circuit run at tt, outside CI, shows where the time goes. The run
   ends after 249,037 time points and 785,986 Newton iterations, 40 minutes of one core
   run alone. Each test-mode conversion lasts about 71 us, and both conversions together
   take 1270 points a microsecond, so the idle tail after the second done is only 4% of
   the points. 81% of the time is spent loading the matrix, and the PSP103 MOS evaluation
   is 55% of all CPU time. A trtol of 2 gives the same points as 1 in this run, so its
   steps are not set by the truncation error alone. A relative tolerance of 3e-4 in the
   whole-circuit deck alone cut its runs by 23%, to 30.5 to 31.8 minutes for the three
   corners side by side, with the code error within 0.001 count and the supply current
   within 0.02 uA of the runs at 1e-4, and none stopped. The deck now sets it. In period
   runs the same tolerance saved only 12 to 20% and moved mu by up to 1.5e-5, so those
   keep 1e-4. The constants check beside the first sign-off now runs at the lowest
   priority, so it takes only cores that the sign-off leaves idle. In the clean-clone CI
   run of commit 3a0f739 the whole-circuit runs took 81.5 CPU minutes in all, with 28.4
   minutes at ff_hot as the longest, against 107.4 and 36.9 before. That run also holds
   the model bench (nine points of about 5.3 CPU minutes) and its planted fault, which
   reruns all nine points, so it took 3771 s. Not mended.

   With power-down between conversions, each whole-circuit run now holds one test-mode
   conversion in the product's sequence: reset with pd high, one start, the wait of 512
   clock periods with pd low and run low, the conversion, and done with pd high again,
   two clock periods before the run stops. The runs were made on a shared machine where a
   period run took 1.6 times as long as in the clean-clone CI (186 s at tt and 27 C against
   about 112 s). There the run took 1377 s of CPU at tt (code error -0.036 count, supply
   110.7 uA) and 1610 s at ff_hot (65,145 time points, code error -0.024 count). Scaled,
   that is about 14 and 16.5 CPU minutes in CI against about 26.5 and 28.4 for two
   conversions. The run at ss_cold was not made.

   The host clock reached the logic through a d_osc and a dac_bridge with 2 ns ramps. In
   scratch runs from reset to 12 us into the conversion at tt, that clock gave 200 time
   points a microsecond in the wait, where the analog is quiet, and 931 in the conversion.
   A pulse source gave 476 and 1152, because each of its breakpoints restarts the
   integration with a short step. A smooth source (the tanh of a cosine, edges of about
   3 ns) behind the same 100 ohm gives 100 and 827, which in the wait is the 10 ns step
   limit alone. The three runs took 374, 444 and 334 s of CPU. The bench now uses the
   smooth source, so the logic sees each edge up to one 10 ns step late, which no decision
   of the clk domain depends on.

   The model bench now runs the transistor period run beside its two ramp_pair runs, which
   go at nice 19, so a point takes about a third of its serial time when cores are idle and
   no more than its serial time when they are not. Its CPU time is unchanged. At tt the
   three points took 1295 s of CPU in 454 s (model_agreement 0.136, 0.072 and 0.057 C at
   -40, 27 and 125 C). The fault aimed at model_agreement gains the same.

   A relative tolerance of 3e-4 in the period decks (pantherm_analog, ramp_pair and the osc
   bench), against 1e-4 before, moved mu by -1.45e-5 at tt and 27 C, -1.50e-5 at ss and
   -40 C and -0.43e-5 at ff and 125 C, and cut the CPU time of a period run by 22, 23 and
   27%. Any change to the period runs had to keep mu within 3e-5 of the runs at 1e-4 (0.013
   C at A = 430 C) at those three points. The shift is nearly common to all three, so a
   refit of the constants takes up most of it. With the constants of the runs at 1e-4, the
   reading bench at tt gave +0.408, -0.369 and +0.413 C at -40, 27 and 125 C, and the trim
   bench at tt gave residuals of -0.170 and +0.000 C for two samples. A refit (make
   constants) gave mu_target 0.7035670, step 0.0016586, delay share 0.0321595 and the line
   430.129·mu - 275.989 C with a worst error of 0.414 C, against 0.415 C. Kept, and the
   constants must be refit on the merged design.

   Shorter windows were judged against the same tolerance on one long run at each of the
   three points, whose edges give every window at once. Two periods after 2 us moved mu by
   -7.1e-5, -1.2e-4 and -4.0e-5 for runs 36, 36 and 31% shorter. Four periods after 1 us
   moved it by -1.3e-4, -2.1e-4 and -4.1e-5 for 0, 18 and 15% shorter, because the first
   periods after run rises are not yet settled. Three reference periods, with the PTAT clock
   timed over the same window, moved it by -3.4e-5, -4.9e-5 and -1.2e-5 for 18, 18 and 15%
   shorter. None holds the tolerance at all three points, so the period runs keep a 2 us
   discard and four periods. The same runs show that mu is still settling after 2 us: the
   four-period ratio lies -7.3e-5, -1.1e-5 and -2.0e-4 from the count ratio over the whole
   run after 3 us, which at ff and 125 C is about 0.09 C.

   The osc bench now times two periods at code 0, which give the fastest clock and the
   reference period of mu_max, and keeps four PTAT periods at code 31, the window of its
   VPTAT shift. At tt, fmax held at 1.0739 and 1.0348 MHz, mu_max moved by -1.3e-4 at -40 C
   and +1.6e-5 at 125 C (0.9552), and the VPTAT shift by 1e-4 of a percentage point. The
   delay extrapolated from the two codes moved by +1.9 and +1.4 ns, a small difference of
   two periods that no row judges. The two runs took 467 s of CPU against 752 s. Two periods
   at code 31 as well saved another 22 s and moved the VPTAT shift from -0.047 to -0.071%,
   and a 1 us discard with two periods at both codes moved it to -0.110%, so neither was
   kept.

   The trim bench reuses its untrimmed run when the code stays at 16, and the reading bench
   its soak run at tt and 27 C, because the second run would be the same simulation. This
   saves one of the 18 reading runs and about one trim sample in eight (one of the two at
   tt here). The sign-off of the drawn ramp_pair now runs beside the macro's, so it no
   longer waits for the macro's faults.

   From the CPU times of the last clean-clone CI, scaled by the measured ratios, the rows
   now hold about 200 CPU minutes (25 minutes on 8 cores), the fault phase about 7.5
   minutes (nine model points two at a time, each about 1.5 minutes) and the build and
   pytest about a minute, so a clean-clone CI is expected near 34 minutes against the 30
   minute aim. This was not run. Not mended.

   The clean-clone CI of commit 56383d4, with power-down in the analog and the logic and
   every change above, took 4164 s on 8 cores: the macro's rows 3186 s, its faults 914 s,
   with the sign-off of ramp_pair and the constants check beside them, and 510 minutes of
   user CPU in all. The fault phase fell from 1506 s as expected. The rows did not, for
   three causes. First, the period runs on this machine are slower than the scaling
   assumed: the trim bench's untrimmed deck of that run took 150 s alone at 3e-4 and 161 s
   alone at 1e-4, against 104 s for the same run at 1e-4 in the period record of commit
   3a0f739 on the machine of the earlier CI runs, so a period run costs about 1.5 times as
   much here, and the tolerance of 3e-4 saved 7% alone, not 22%. The trim bench then took
   135 run-minutes (2.5 minutes a period run), reading 46 and osc 28. Second, the model
   bench's ramp runs at nice 19 found no idle core while the rows ran, so each model point
   held its slot for up to 12.9 minutes (90 slot-minutes for nine points, of which the
   period runs of pantherm_analog were about 27), and the comparator, loop and flow rows
   started only after them. Third, a whole-circuit run of one conversion took 26 to 30
   minutes beside eight to eleven other runs, with 59,389 to 65,644 time points at 22 to
   27 ms a point. The rows are bound by their total work (418 run-minutes over 53
   minutes, 7.9 runs at a time), not by the longest run. Not mended.

5.4 Timestep too small is a NaN iterate
   A period run with trtol of 3 or more, reltol of 1e-3 or trapezoidal integration stops
   with 'timestep too small' at a comparator edge, naming an npn13G2 unit of the bandgap.
   Scratch runs outside CI, with a probe on every node's Newton iterate, show the cause. A time step of 5 to
   9 ns that covers the start of an edge sends the comparator and phase-driver nodes to
   tens of volts in the first iterations and to kilovolts after that, because the PSP103
   MOS models have no voltage limiting. With impact ionization on, as the kit sets it,
   PSP103 returns NaN at such voltages, and ngspice starts each smaller step from that
   iterate, so every node reads NaN down to a step of 1.25e-20 s. The npn13G2 unit is only
   the device that reports it. A single hv NMOS at a drain of 10 to 30 kV returns NaN with
   impact ionization and a finite current without it.

   Tried without a cure: estimated wire loads of 1 to 5 fF on every switching node that
   had none, model changes to the npn13G2 units for diagnosis (rci, Csub, cbeo and cbco,
   tf and tr, qco), chgtol, itl4 (ngspice 45 allows at least 100 iterations whatever its
   value) and maxord. A 2 ns step cap lets trtol=3 finish at tt, ss at -40 C and ff at
   125 C, but saves only 3 to 14% of the CPU time and moves mu by up to 1.4e-5, so it is
   not used. The runs keep trtol=1. A cure needs voltage limiting in the kit's PSP103
   build, an impact-ionization model that stays finite, or ngspice restarting a failed
   step from the last accepted solution. Not mended.

5.5 Whole-circuit run starts biased
   d_cosim gives every output of the logic a low level at the operating point, before a
   clock edge has carried the reset into the flops, so the whole-circuit run starts with pd
   low and the analog biased. pd rises at the first clock edge, 15 ns in, and the start
   follows 2 us later. While PD drives nothing in the macro this changes no figure. With
   the power-down circuits the conversion starts from 2 us of power-down and not from a
   long one, so the whole-circuit run does not show the slowest wake-up.
   Not mended.

6 Layout
========

6.1 Narrow devices below the Metal1 minimum area
   A Via1 landing pad of 0.21 by 0.29 um on the source and drain strip of a 0.3 um wide
   device left less than the 0.09 um² of M1.d. The pad is now 0.45 um long.

6.2 Gate contacts of thin-oxide devices
   The 0.3 um poly pad of a 0.13 um gate started at the diffusion edge and broke Gat.d and
   Cnt.f. It now starts 0.12 um beyond the edge. Such gates also leave no room for a stub
   between source and drain, so their contact is taken past the drain on Metal1.

6.3 Tap ring contacts at the corners
   Contacts of the vertical ring sides met those of the horizontal sides at each corner
   (Cnt.b). The vertical sides now hold contacts only between the corners.

6.4 VDDA shorted to VDDD
   Device groups 3 um apart let the tap rings of neighbouring wells overlap, which joined
   the VDDA and VDDD wells (and the TAIL well of each comparator pair). Groups are now
   6.5 um apart, so wells of different nets keep the 1.8 um of NW.b1 beyond both rings.

6.5 Ramp capacitor plates shorted to VSS
   A Metal5 strip that joins the bottom plates crossed the top-plate pads of the core row,
   so LVS found the ramp nets on VSS. The strips now stop at the array.

6.6 Loop delay after extraction
   With the phase driver at the far end of each converter and the ramp tracks side by side,
   the extracted gain error of the ramp_pair bench was 1.65 % at tt and 2.80 % at ss_cold,
   against 0.30 % and 0.46 % on the schematic, and RAMPA and RAMPB coupled by 18 fF. VSS
   shields between the ramp tracks (1.8 fF left), the phase driver beside the switches,
   the tail copies beside the centre and quiet cascode tracks on both sides of O2 bring it
   to 1.34 % at tt, 2.32 % at ss_cold and 0.08 % at ff_hot (signoff run of
   signoff/ramp_pair.toml, extracted). O2 still carries about 18 fF of wiring, six times
   its device capacitance, because every net that joins the NMOS and PMOS rows crosses
   the 23 um channel. The comparator delay grows with it, to 25 to 26 ns against 4.6 ns on
   the schematic (osc bench, tt, extracted), and with constants fitted on the schematic
   the reading at tt and 125 C was -3.16 C (reading bench, tt, extracted). Refitting the
   constants on the extracted part, as the design intends, puts the delay into the
   constants, and the reading is then within -0.39 to +0.53 C at the three corners
   (reading bench, ramp_pair extracted, bandgap and trim schematic). The O2 wiring itself
   is not reduced.

6.7 Unequal ramp wiring after the larger charge copies
   Charge copies of four times the gate area widened the centre row by 72 um. In the
   centre P.RAMPA, the lowest track, had a VSS line on one side only, while the other
   three ramp tracks ran between two, so the VREF converter's ramps gained about 3 fF
   more than the PTAT converter's. The gain error of the ramp_pair bench fell by 0.18 %
   at every corner, to -0.10 % at ff_hot against its lower bound of 0 (signoff run of
   signoff/ramp_pair.toml, extracted). A VSS line now runs below P.RAMPA across the
   centre, the mean ramp wiring of the two converters differs by 0.6 fF, and the gain
   error is 1.66 % at tt, 2.60 % at ss_cold and 0.41 % at ff_hot (same run).

6.8 Layout runs side by side deleted each other's cell code
   The kit's cell library preprocesses the code of some cells into a file of a fixed name
   in the temporary directory and deletes it after loading. The two layout faults of
   ramp_pair build side by side, and in one CI run one build found the file gone
   (FileNotFoundError on rfpmosHV_code_pre.py), so the fault ramp_cap_via was not judged.
   The Makefile now gives every layout run a temporary directory of its own.

6.9 Collector pads of the npn13G2 units below the Metal2 minimum area
   Each unit of the bipolar arrays drops its joined collector and base to a Metal3 column
   line through a Via1 and Via2 stack. Its Metal2 pad of 0.29 by 0.29 um held 0.084 um²
   against the 0.144 um² of M2.d, which gave 160 errors, one for every unit that is no
   dummy. The pad is now 0.5 um tall.

6.10 Trim shapes off the drawing grid
   The first DRC of the trim layout found shapes of every layer off the 5 nm grid. The
   string steps were centred on a fixed pitch, and half of a length such as 0.935 um lies
   off that grid, which moved every block placed after them. Ring contacts centred on a
   side had the same fault and came out 0.165 um wide (CntB.a1, CntB.b2). Steps are now
   placed edge to edge from their own lengths, and every drawn coordinate and contact row
   starts on the grid.

6.11 Implant gaps between string steps
   At a step pitch of 2.25 um the heads of neighbouring steps left 0.04 um between their
   pSD and EXTBlock shapes, which the rules want merged or 0.31 um apart (pSD.b, EXTB.b).
   The bodies are now 1.16 um apart, so the head implants overlap and the head poly keeps
   0.30 um.

6.12 String steps read on a 5 nm grid
   Magic reads the layout on a 5 nm grid and extracted the 0.929 um step as 0.93 um, so
   the extracted string would not have been the schematic's. Every step of blocks/trim.spice
   is now rounded to 5 nm, and the long bottom segments are split into straight stripes
   shortened by the added heads. An operating-point run of the former and the new strings
   moved no tap by more than 0.0014 % at tt, 0.0096 % at ss_cold and 0.0057 % at ff_hot.

6.13 Integer placement read as a rotation
   A first probe layout placed cells with pya.DTrans(11, 0), and KLayout took the two
   integers as a rotation code and a mirror flag, so the resistors were turned and
   overlapped and Magic extracted one device out of three. Every placement in the layout
   scripts passes floats.

6.14 Cross-coupled loads beside the centroid
   The cross-coupled loads of each comparator (0.4u/0.9u) were single devices beside the
   centre of the load group, because width halves of 0.2 um simulate as different devices.
   At the load's bias near 0.9 V two 0.2 um halves pass 13% more current at 27 C than one
   0.4 um device, and the 0.33 um halves of the diode loads differ from 0.66 um by -9 to
   +8% between -40 and 125 C (DC runs of the kit's sg13_hv_nmos). Every load is now a
   series pair of full-width halves of 0.45 um length, in the schematic and in the layout,
   placed as one common centroid with upper halves on one side and lower halves on the
   other. A series pair passes 3 to 10% more current than the single device, but diode and
   cross-coupled pairs have the same structure, so their current ratio stays within 2% of
   the single devices' (0.59 at 27 C). The comparator bench gives
   0.121 to 0.136 mV of hysteresis and 3.17 to 3.42 ns of delay over 50 mismatch samples
   at tt, and the signoff run of signoff/ramp_pair.toml passes with a gain error of
   1.70 % at tt, 2.64 % at ss_cold and 0.42 % at ff_hot.

6.15 Probe names written as LEF pins
   Magic's `port makeall` turned every label into a port, including the text-only names
   of the O2 probes, so the first LEF abstract had two pins that are no ports of the
   block. The LEF script takes the ports that Magic reads from the pin layers alone.

6.16 NMOS pair diffusion beyond the reach of its substrate ties
   The NMOS pair of the bandgap (XMN1 and XMN2, 40 um deep) had its tap ring as its only
   substrate tie, so a band across the middle of its diffusion lay up to 21.26 um from a
   tie (`make ties` on the drawn GDS of commit 4cd1837), beyond the 20 um of LU.b in the
   kit's latch-up rules. The kit's KLayout deck did not report it, because it passes an
   N+ Activ shape once any part of it is within reach.
   Every NMOS group deeper than 20 um now has a tie strip between each two devices, and
   tools/substrate_ties.py (`make ties`, part of `make test`) measures every part of N+
   Activ: the bandgap's farthest part now lies 11.13 um from a tie (drawn GDS of commit
   931dd64).
