==================================
pantherm charge current matching
==================================

1 Mechanism
===========

Each converter charges its ramps from one PTAT copy (4u/8u with a 4u/4u cascode). The
period ratio mu holds the ratio of the two charge currents, so their mismatch enters the
reading. The part of it that is present at 27 C is removed by the trim. Only its change
with temperature remains, because the gm/I of the copies falls from -40 C to 125 C and a
fixed threshold difference then gives a different current ratio.

2 Measured spread
=================

The charge_ratio bench biases two such copies from one PTAT leg built like the bandgap's
output leg, holds both drains at 1.6 V (the charge node) and solves the operating point at
27, -40 and 125 C on one mismatch draw. It prints the ratio error at 27 C and its change to
each end in % of mu. The figures below come from 50 fixed-seed samples on the schematic
at each process corner, made with

``signoff sim signoff/pantherm.toml charge_ratio --corner tt --samples 50``

and the same command with ``--corner ss_cold`` and ``--corner ff_hot``. The drift scales
the PTAT term of mu, A·x/(1 + d) with x the typical VPTAT/VREF at each end, so the reading
moves by about 2.24 C per percent of drift at -40 C and 3.89 C per percent at 125 C
(operating points of the typical part at tt, pantherm bandgap mismatch, section 7). That
gives the last two columns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio sigma at 27 C
     - Drift sigma to -40 C
     - Drift sigma to 125 C
     - 3 sigma after trim, -40 C
     - 3 sigma after trim, 125 C
   * - tt
     - 0.312 %
     - 0.082 %
     - 0.075 %
     - 0.55 C
     - 0.87 C
   * - ss_cold
     - 0.309 %
     - 0.081 %
     - 0.074 %
     - 0.54 C
     - 0.86 C
   * - ff_hot
     - 0.315 %
     - 0.083 %
     - 0.075 %
     - 0.56 C
     - 0.88 C

The largest single drift among the 150 samples is 0.20 % of mu, which reads as 0.45 C at
-40 C or 0.78 C at 125 C. The bench leaves out the bias mirror's own mismatch, which is
common to both copies and cancels in the ratio.

3 Decision
==========

The post-trim 3 sigma from this source is 0.88 C at most (125 C), below 1 C, so neither
cure is built. Exchanging the two charge sources between the converters at every
conversion half would add switches and a control line to ramp_pair and a second steering
path in each converter. Degenerating every PTAT copy with 0.3 V of rppd would touch every
copy in all three blocks and needs about 120 kohm a copy. Both stay recorded in the
pending list.
