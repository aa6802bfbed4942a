==================================
pantherm charge current matching
==================================

1 Mechanism
===========

Each converter charges its ramps from one PTAT copy, 8.2u/16u with an 8.2u/8u cascode,
biased from VBP and VBPC of the bandgap at 2.5 uA. The period ratio mu holds the ratio of
the two charge currents, so their mismatch enters the reading. The part of it that is
present at 27 C is removed by the trim. Only its change with temperature remains, because
the gm/I of the copies falls from -40 C to 125 C and a fixed threshold difference then
gives a different current ratio. The cascode's offset moves the VSD of its copy, and the
copy's output conductance turns that into a current error that also drifts.

2 Sizing
========

The drift falls with the root of the gate area of both devices. The first copies were
4u/8u with a 4u/4u cascode. Four times the area of the copy alone takes the drift at
-40 C from 0.083 % to 0.052 % of mu at tt, and four times the area of both devices takes
it to 0.041 % (charge_ratio bench, tt, 24 samples, schematic), so both were scaled. The width is 8.2u rather than 8u because the longer
channel otherwise loses 2.4 % of the current against the 4u/8u copies that set VBP. The
sizes keep 2.50 uA at 27 C (2.49 to 2.51 uA over the 24 samples at tt) and the VSD of the
copy at 0.24 V at -40 C and 0.43 V at 125 C, as before. The cascode drain sits at the
charge node near 1.6 V, well below the 2.7 V at its source at 3.0 V, so the copy stays
saturated at the highest ramp.

Degeneration with rppd would need about 120 kohm in every copy on VBP to drop 0.3 V, and
the exchange of the two charge sources between the converters at every conversion half
would add switches and a control line to ramp_pair. Neither was built.

The larger gates add about 200 um² on VBP and 100 um² on VBPC, the slow nodes of the
core's start-up. At tt the bandgap now settles within 11.7 us of power-up (startup
bench, 10.9 us before) and 11.6 us of pd falling (wake_time bench, 10.7 us before), both
within the design's 15 us (``signoff sim signoff/pantherm.toml wake_time startup
pd_current --corner tt``, bandgap and trim schematic, ramp_pair extracted).

3 Measured spread
=================

The charge_ratio bench biases two such copies from one 4u/8u PTAT leg at 2.5 uA, holds
both drains at 1.6 V (the charge node) and solves the operating point at 27, -40 and
125 C on one mismatch draw. It prints the ratio error at 27 C and its change to each end
in % of mu. The drift scales the PTAT term of mu, A·x/(1 + d) with x the typical
VPTAT/VREF at each end, so the reading moves by about 2.24 C per percent of drift at
-40 C and 3.89 C per percent at 125 C at tt (pantherm bandgap mismatch, section 7).

The table below gives the figures from samples 1 to 24 at each corner on the schematic,
run by ``python3 tools/split_spread.py charge --corner CORNER --seeds 24 --jobs 2``.
The first copies were run by the same command before the change (the post-trim spread
record by source).

.. list-table::
   :header-rows: 1

   * - Corner
     - Copies
     - Ratio sigma at 27 C
     - Drift sigma to -40 C
     - Drift sigma to 125 C
     - Sigma after trim, -40 C
     - Sigma after trim, 125 C
   * - tt
     - 4u/8u, 4u/4u
     - 0.336 %
     - 0.083 %
     - 0.075 %
     - 0.19 C
     - 0.29 C
   * - tt
     - 8.2u/16u, 8.2u/8u
     - 0.166 %
     - 0.041 %
     - 0.037 %
     - 0.09 C
     - 0.14 C
   * - ss_cold
     - 4u/8u, 4u/4u
     - 0.333 %
     - 0.082 %
     - 0.075 %
     - 0.18 C
     - 0.29 C
   * - ss_cold
     - 8.2u/16u, 8.2u/8u
     - 0.164 %
     - 0.041 %
     - 0.037 %
     - 0.09 C
     - 0.14 C
   * - ff_hot
     - 4u/8u, 4u/4u
     - 0.339 %
     - 0.083 %
     - 0.076 %
     - 0.19 C
     - 0.30 C
   * - ff_hot
     - 8.2u/16u, 8.2u/8u
     - 0.168 %
     - 0.041 %
     - 0.038 %
     - 0.09 C
     - 0.15 C

The sigma after trim is the drift sigma times the factor of each corner and end in the
post-trim spread record by source. The largest single drift among the 72 samples of the
present copies is 0.10 % of mu (0.20 % before), which reads as 0.23 C at -40 C or 0.40 C
at 125 C. Each run of 24 samples took about 10 s of CPU. The bench leaves out the bias
mirror's own mismatch, which is common to both copies and cancels in the ratio.
