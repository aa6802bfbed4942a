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

2 Benches
=========

2.1 Figures were not found
   Benches printed drift.tc_ppm and similar names, and signoff reported that no line
   'tc_ppm = number' was printed. Signoff adds the bench name itself, so every bench
   prints the bare figure name.
