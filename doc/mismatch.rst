===============================
pantherm bandgap mismatch
===============================

1 Design
========

The untrimmed reading at 27 C follows VPTAT/VREF, and one percent of that ratio is about
2.9 C of reading. The ratio carries dVBE of the core directly into VPTAT and through the
PTAT share of VREF, so every offset that adds to dVBE moves the reading.

Q1 (16 units) runs at eight times the current of Q2 (128 units), because XMP1 is eight
times XMP2. dVBE is then VT ln(64), about 108 mV at 27 C, twice the 54.8 mV of the first
circuit with equal currents, and every offset against it counts half as much. The kit
draws one 10% area sigma for each npn13G2 instance whatever its Nx, so the array error
falls only with the number of instances. The instance counts were kept at 16, 128 and 16
for the cost of the period runs in CI (about 1.7 us of load time per npn13G2 instance and
Newton iteration). XMP2 and XMPC2 are the copy pair (4u/8u and 4u/4u) at twice the width
and length, which halves their offset. The MOS instance count is unchanged, because the
wider devices use fingers (ng) of one instance.

2 Method
========

Each figure below comes from operating-point runs of bandgap and trim alone, at trim code
16 and 27 C, outside CI with scratch decks. The models are the kit's mismatch sections of
each corner (mos, res, cap and hbt with the suffix _mismatch) and each sample is a fixed
seed (.option seed=N), as in the sample headers that signoff writes under build/signoff/.
The instances draw in netlist order, bandgap first and trim second, so seeds 1 to 8 give
the same bandgap and trim draws as samples 1 to 8 of the trim bench: VPTAT at the
operating point agreed with the trim bench's untrimmed runs of the first circuit within
0.04 mV for seeds 1 to 3.

A source's share comes from runs with mismatch on its own instances only (mm_ok=0 on all
others), seeds 1 to 24. The reading sigma is A σ(VPTAT/VREF)/(1 + d), with the slope A and
the delay share d of the constants fitted on each circuit. With 24 samples a sigma is
known to about 15%, so the shares need not add up exactly.

3 Sigma by source
=================

The table below gives the sigma of the untrimmed reading at 27 C for each source, from
the runs of section 2 (schematic, 24 seeds each).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Source
     - First circuit, tt (C)
     - tt (C)
     - ss_cold (C)
     - ff_hot (C)
   * - Q1 and Q2 arrays (npn13G2)
     - 2.57
     - 1.30
     - 1.30
     - 1.30
   * - Q3 array (npn13G2)
     - 0.15
     - 0.15
     - 0.15
     - 0.15
   * - PMOS mirror of the core (XMP1, XMP2 and cascodes)
     - 1.36
     - 0.39
     - 0.40
     - 0.39
   * - NMOS pair and cascodes (XMN1, XMN2, XMNC1, XMNC2)
     - 1.08
     - 0.32
     - 0.31
     - 0.32
   * - PTAT copies into the VREF and VPTAT strings
     - 0.33
     - 0.34
     - 0.35
     - 0.33
   * - rppd resistors
     - 0.26
     - 0.22
     - 0.22
     - 0.22
   * - Start-up, level-up and tap tree
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - All sources together
     - 3.17
     - 1.36
     - 1.36
     - 1.35

Over seeds 1 to 8 alone, the samples of the trim bench, bandgap and trim give 1.48 C at
every corner. The first circuit gave 3.83 C over the same eight seeds at tt.

4 Converters
============

The trim bench reads each sample through the two converters, whose charge-current copies
and comparators add their own mismatch. The converters' share is the untrimmed reading
minus the reading that VPTAT/VREF at the operating point predicts, sample by sample.

The table below gives that share and the whole untrimmed sigma at 27 C from the trim
bench (schematic, samples 1 to 8).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run
     - Bandgap and trim (C)
     - Converters (C)
     - Untrimmed reading (C)
   * - First circuit, tt
     - 3.83
     - 1.07
     - 4.37
   * - Present circuit, tt
     - 1.48
     - 1.10
     - 2.06
   * - Present circuit, ss_cold (7 samples)
     - 1.28
     - 0.86
     - 1.32
   * - Present circuit, ff_hot
     - 1.48
     - 1.03
     - 2.00

At ss_cold the untrimmed period run of sample 4 stops with 'timestep too small', so that
corner has seven samples. Its operating point predicts a reading near 0 C, inside the trim
range. The mean untrimmed reading is -0.10 C at tt, -2.54 C at ss_cold and +1.19 C at
ff_hot, so every sample lies inside the -8.0 to +7.5 C that codes 0 to 31 reach.

5 Spread after trim
===================

The post-trim spread record trims 16 mismatch samples at 27 C, 3.3 V and 1.2 V, and reads
each at -40 and 125 C at the typical corner, with ramp_pair extracted and bandgap and trim
as schematics. It is made by ``make spread`` and written to doc/records/spread.md. The
table below gives its figures.

.. list-table::
   :header-rows: 1

   * - Reading after trim
     - Least sample
     - Greatest sample
     - Sigma
     - Mean minus and plus 3 sigma
   * - Untrimmed, 27 C
     - -2.88 C
     - +3.01 C
     - 1.58 C
     -
   * - -40 C
     - -0.25 C
     - +1.05 C
     - 0.38 C
     - -0.70 to +1.58 C
   * - 125 C
     - -0.87 C
     - +1.35 C
     - 0.54 C
     - -1.25 to +1.99 C

Every sample needed a code between 9 and 21, inside the trim range. The spread at 125 C
holds what the VPTAT tap cannot remove: the dVBE error in the PTAT share of VREF, the
drift of the charge-current ratio (doc/charge_currents.rst), the offsets of the core
mirror and NMOS pair, and the rounding of the code. Section 7 gives each share.

6 VREF string tap
=================

A ganged tap on the VREF string, set by the same trim code, would also scale the PTAT
share of VREF and so remove part of the 125 C spread. It is not built. The 3 sigma band at
125 C after one trim is -1.25 to +1.99 C, and the nominal reading at 125 C is within
-0.01 to +0.43 C at the three corners (reading bench, ramp_pair extracted), so the sum
stays inside the specification's ±3.0 C. A ganged tap would also move VREF with the code,
which the drift row and the mu_max row would then have to hold at both ends of the range.

7 Spread after trim by source
=============================

7.1 Method
----------

The trim scales VPTAT by the geometric tap string, so an error that is a fixed share of
VPTAT/VREF at every temperature is removed at 27 C. What remains after trim is the part of
each error that changes with temperature against that ratio, and the rounding of the trim
code (one code is about 0.5 C at 27 C).

The bandgap and trim groups come from operating points of the two blocks alone
(schematic), solved at 27 C and 3.3 V, then at -40 and 125 C at the corner's VDDA, with
the corner definitions of the specification (tt at 3.3 V, ss_cold at ss with wcs
passives and bipolars at 3.0 V, ff_hot at ff with bcs at 3.6 V). Each run loads the
kit's mismatch sections of its corner (mos, res, cap and hbt with the suffix _mismatch),
as signoff's sample headers do, with `.option seed=N`. The tap tree carries no DC current,
so all 32 tap voltages are read from each operating point. A sample is trimmed by the
project's trim procedure on the mu that VPTAT/VREF at code 16 gives with the constants'
delay share, and it is read at -40 and 125 C through T = A·mu + B at the applied code and
at the exact, unrounded code (taps interpolated geometrically). Every error is taken
against the typical part of the same corner (seed 0, mm_ok=0 on every instance) at its
exact code. A group keeps its draws and all other instances get mm_ok=0. A seed draws
differently from group to group (the sum of the groups' errors does not follow the
all-sources run seed by seed), so the groups are independent samples and their shares
add in root sum of squares.

The charge copies come from the charge_ratio bench (samples 1 to 24 at each corner). The
drift of the charge ratio from 27 C scales the PTAT term of mu, so it reads as A·x/(1 + d)
times the drift, with x the typical VPTAT/VREF at each end (2.24 C per % of drift at
-40 C and 3.89 C per % at 125 C at tt).

The comparators come from period runs of pantherm_analog at tt (ramp_pair extracted,
bandgap and trim schematic) with mismatch on the 62 comparator devices of the extracted
ramp_pair alone. They are found by their comparator nets, and the tail copies through the
unnamed net to their cascodes. Their summed widths match two schematic comparators, and
the drawn dummies are left out. Each of seeds 1 to 8 is soaked at 27 C, 3.3 V and code 16,
trimmed by the procedure, and read at -40 and 125 C. These runs hold the comparator
offset, delay and kick of the W7 finding of the design review together.

A sigma from N samples is known to about 1/sqrt(2(N - 1)), which is ±15% for 24 seeds,
±21% for 12 and ±27% for 8. The runs are made by ``make split``, which writes the
figures below to doc/records/split.md:

.. code-block:: text

   python3 tools/split_spread.py ops --corner tt --seeds 24 --jobs 2
   python3 tools/split_spread.py ops --corner ss_cold --seeds 12 --jobs 2
   python3 tools/split_spread.py ops --corner ff_hot --seeds 12 --jobs 2
   python3 tools/split_spread.py charge --corner tt --seeds 24 --jobs 2
   python3 tools/split_spread.py charge --corner ss_cold --seeds 24 --jobs 2
   python3 tools/split_spread.py charge --corner ff_hot --seeds 24 --jobs 2
   python3 tools/split_spread.py comparators --seeds 8 --jobs 2
   python3 tools/split_spread.py report

The operating points took 850 s of CPU at tt (169 runs) and 420 s at each of ss_cold and
ff_hot (85 runs). The 27 comparator period runs took 3820 s of CPU, 118 to 155 s each,
two at a time.

7.2 Bandgap and trim
--------------------

The table below gives the sigma of the reading error after trim, at the exact code, for
each group of bandgap and trim (schematic, tt over seeds 1 to 24, ss_cold and ff_hot over
seeds 1 to 12).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Source
     - tt, -40 C (C)
     - tt, 125 C (C)
     - ss_cold, -40 C (C)
     - ss_cold, 125 C (C)
     - ff_hot, -40 C (C)
     - ff_hot, 125 C (C)
   * - Q1 and Q2 arrays (npn13G2)
     - 0.13
     - 0.40
     - 0.13
     - 0.34
     - 0.10
     - 0.39
   * - Q3 array (npn13G2)
     - 0.03
     - 0.07
     - 0.03
     - 0.07
     - 0.03
     - 0.07
   * - PMOS mirror of the core (XMP1, XMP2 and cascodes)
     - 0.15
     - 0.22
     - 0.16
     - 0.23
     - 0.15
     - 0.24
   * - NMOS pair and cascodes (XMN1, XMN2, XMNC1, XMNC2)
     - 0.12
     - 0.19
     - 0.16
     - 0.23
     - 0.15
     - 0.24
   * - PTAT copies into the VREF and VPTAT strings
     - 0.06
     - 0.10
     - 0.06
     - 0.10
     - 0.05
     - 0.10
   * - rppd resistors
     - 0.02
     - 0.05
     - 0.02
     - 0.04
     - 0.02
     - 0.04
   * - All sources together, exact code
     - 0.27
     - 0.52
     - 0.29
     - 0.53
     - 0.25
     - 0.59
   * - Trim quantisation (applied minus exact code)
     - 0.10
     - 0.17
     - 0.09
     - 0.15
     - 0.13
     - 0.23
   * - All sources together, applied code
     - 0.32
     - 0.50
     - 0.32
     - 0.52
     - 0.25
     - 0.66

The untrimmed sigma at 27 C of the same runs repeats section 3 within the uncertainty of
a sigma (1.30 C for Q1 and Q2 and 1.44 C for all sources at tt). The Q1 and Q2 arrays
leave the most at 125 C. Their area error moves dVBE by a fixed share, which the tap
removes from VPTAT, but it also moves the PTAT share of VREF, which no tap follows. The
core mirror and NMOS pair come next, because their offsets add a nearly fixed voltage to
dVBE rather than a share of it. The rppd strings and Q3 leave little once trimmed. The
sigma of each group at the applied code (doc/records/split.md) holds the rounding as well,
which dominates the small groups.

7.3 Converters
--------------

The table below gives the converters' sigma after trim. The charge copies come from the
charge_ratio bench (schematic, 24 samples at each corner), run by
``python3 tools/split_spread.py charge --corner CORNER --seeds 24`` for the present
8.2u/16u copies with 8.2u/8u cascodes, and taken from the split record for the first 4u/8u
copies with 4u/4u cascodes. The comparators come from the period runs of section 7.1 (tt,
8 seeds).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Source
     - -40 C (C)
     - 125 C (C)
     - Run
   * - Charge copies, tt
     - 0.09
     - 0.14
     - charge_ratio, schematic (0.19 and 0.29 with the first copies)
   * - Charge copies, ss_cold
     - 0.09
     - 0.14
     - charge_ratio, schematic (0.18 and 0.29 with the first copies)
   * - Charge copies, ff_hot
     - 0.09
     - 0.15
     - charge_ratio, schematic (0.19 and 0.30 with the first copies)
   * - Comparators with their kick, tt
     - 0.09
     - 0.16
     - period runs, ramp_pair extracted

The comparator sigma includes the rounding of the trim code of each seed (two of the
eight seeds moved to code 17). The mean of VPTAT and VREF over the measured periods of
the typical part sits below the operating point with run low by 0.155 and 0.119 mV at
27 C, 0.123 and 0.096 mV at -40 C, and 0.074 and 0.055 mV at 125 C. Through the line
that is -0.03, -0.03 and -0.01 C, which the constants already hold.

7.4 Sum against the spread record
---------------------------------

The table below adds the independent shares at tt in root sum of squares and sets them
against the post-trim spread record of section 5 (16 samples, sigma known to ±18%).

.. list-table::
   :header-rows: 1
   :widths: 14 18 16 16 16 20

   * - End
     - Bandgap and trim, applied code (C)
     - Charge copies (C)
     - Comparators (C)
     - Sum (C)
     - Spread record (C)
   * - -40 C
     - 0.32
     - 0.19
     - 0.09
     - 0.38
     - 0.38
   * - 125 C
     - 0.50
     - 0.29
     - 0.16
     - 0.60
     - 0.54

The split accounts for the record at both ends. The comparator share holds the rounding
of its own seeds' codes, so the sum counts a little of the rounding twice. The ramp
capacitors and the charge switches were not given a group of their own. Their share is
left inside the agreement of the sum with the record.

Both the sum and the record were made with the first charge copies (section 7.3).

7.5 What a cure must take
-------------------------

The goal is mean ± 3 sigma within ±1.5 C at -40 and 125 C. At 125 C the record's mean is
+0.37 C, so sigma must fall from 0.54 C to below 0.38 C, or to 0.5 C with the mean
brought to zero. At -40 C its mean is +0.44 C, so sigma must fall from 0.38 C to 0.35 C,
or the mean must move towards zero. In the order of their share at 125 C, the sources
are:

* Q1 and Q2 (0.40 C): a tap on the VREF string ganged to the VPTAT code (section 6), which
  scales the PTAT share of VREF with VPTAT, or more npn13G2 instances in both arrays.
* Charge copies (0.29 C): built as copies of four times the gate area, which leave
  0.14 C at 125 C and 0.09 C at -40 C at tt (section 7.3, pantherm charge current
  matching, section 3).
* Core mirror and NMOS pair (0.22 and 0.19 C): larger gate area, or chopping of the core.
* Trim quantisation (0.17 C): a step of half the present size, with one more trim bit.
* Comparators (0.16 C): a shorter and better matched delay, which also shrinks the kick.

Taking Q1 and Q2 and the charge copies out leaves 0.33 C at 125 C by subtraction from the
sum of section 7.4, or 0.40 C by adding the remaining shares, against the 0.38 C needed.
At -40 C the remaining shares add to 0.24 C. A cure must therefore take Q1 and Q2, the
charge copies and one more source (the core mirror and NMOS pair, or the quantisation)
to leave margin at 125 C. Either of the first two alone leaves 0.44 C or more at 125 C.
At ff_hot the bandgap and trim share at 125 C is 0.59 C and the quantisation 0.23 C,
larger than at tt, and ff_hot and ss_cold are part of the goal.

The comparators were run at tt alone, and the charge copies at all three corners. Every
figure reads through the line T = A·mu + B. A corrected quadratic law changes each
sample's deviation from the typical part by the ratio of its local slope to A, which was
not evaluated.

7.6 Process corner after trim
-----------------------------

The nominal part of a corner moves after trim as well, because the corner shifts VBE3 in
proportion to absolute temperature and a gain trim at 27 C leaves such a shift as a slope
error. The table below gives the reading at 125 C and -40 C against the typical part, with
one corner setting at a time. Each figure is an operating point of bandgap and trim
(schematic, typical part only), trimmed at the exact code and read through the corrected
law. The runs are made by ``tools/split_spread.py ops --corner tt --seeds 0 --set SETTING``
(for example ``--set hbt=wcs``), and by ``--corner ss_cold`` and ``--corner ff_hot`` with
``--seeds 0`` for the last two rows.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Setting
     - -40 C (C)
     - 125 C (C)
   * - hbt wcs (IS 0.74 of typical)
     - +0.54
     - -1.26
   * - hbt bcs (IS 1.26 of typical)
     - -0.42
     - +1.00
   * - rppd wcs
     - -0.15
     - +0.44
   * - rppd bcs
     - +0.19
     - -0.46
   * - ss or ff MOS models
     - ±0.04
     - ±0.04
   * - VDDA 3.0 or 3.6 V
     - -0.09 to +0.07
     - -0.07 to +0.06
   * - ss_cold, all settings
     - +0.24
     - -0.90
   * - ff_hot, all settings
     - -0.14
     - +0.53

The bipolar corner dominates, and the resistor corner offsets part of it, because a higher
sheet resistance lowers the PTAT current and with it VBE3. In the reading bench the
converters take back about 0.3 C of the -0.90 C at ss_cold and 125 C. Failure 2.7 gives the
effect of the VREF tap's share on these figures and on the sigma of section 7.2.
