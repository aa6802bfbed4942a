# pantherm temperature sensor macro

## 1 Description

pantherm is an on-die temperature sensor macro for image-sensor chips on IHP SG13G2,
placed beside the pixel array to feed dark-current and black-level correction. It runs
from a 3.0 to 3.6 V analog supply on sg13_hv devices and a 1.08 to 1.32 V logic supply,
and reads -40 to 125 C within ±3.0 C after one trim at 27 C.

A self-biased npn13G2 bandgap core makes a PTAT current. Copies of it feed the 32-tap VREF
string, which sits on a diode, and the 32-tap VPTAT string. The five static pins trim[4:0]
choose a tap of each, so that a code scales VPTAT and the PTAT share of VREF together. Two ping-pong ramp converters on cap_cmim turn VPTAT and VREF
into periods Tp and Tr. In each converter the comparator output is the phase itself, so
the comparator inputs are swapped at every crossing and the comparator offset cancels
over each period. Both converters share the charge current and the capacitor size, so
the period ratio is mu = Tp/Tr, close to VPTAT/VREF. The conversion logic counts VREF
periods while 8192 PTAT periods pass, so the code is 8192·mu, and the reading is

    T = 429.58·code/8192 - 276.61 C

with both constants fixed at design for every part. The comparator delay does not cancel
in mu. It is part of the constants, which were fitted on the typical part with the
converters extracted. The host can read with a corrected quadratic law instead (section
5.1).

The analog macro is powered down whenever the logic is idle, so between conversions it
draws well under 1 uA. Each conversion begins with a wake-up wait of 512 clk periods, in
which the bandgap restarts as after a supply ramp.

## 2 Pins

The macro has the pins below. Every digital pin is in the VDDD domain, and the level
shifters are inside the macro.

| Pin                   | Direction | Function                                                   |
|-----------------------|-----------|------------------------------------------------------------|
| VDDA                  | supply    | analog supply, 3.0 to 3.6 V                                |
| VDDD                  | supply    | logic and level-shifter supply, 1.08 to 1.32 V             |
| VSS                   | ground    | one ground for both supplies                               |
| clk                   | input     | host clock, up to 20 MHz                                   |
| rst_n                 | input     | asynchronous reset, active low                             |
| start                 | input     | starts one conversion, sampled on clk in idle              |
| test_mode             | input     | static, end count 64 and both oscillators to pins          |
| trim[4:0]             | input     | static PTAT-gain trim, 16 during the trim reading          |
| code[12:0]            | output    | 8192·mu, saturating at 8191, valid while done is high      |
| done                  | output    | result valid                                               |
| busy                  | output    | conversion in progress                                     |
| osc_ptat_o, osc_ref_o | output    | oscillator clocks in test mode, low otherwise              |

After reset and in idle the logic holds the internal net pd high, and the analog macro is
powered down: the bandgap pulls its PMOS bias to VDDA and its NMOS bias to VSS, so every
PTAT copy, both strings, both comparators and the start-up branch carry no current, and
each comparator's second-stage node is held at VDDA. A start pulse in idle lowers pd, and
the logic waits 512 clk periods (25.6 us at 20 MHz) while the bandgap restarts. It then
raises the internal run signal, both oscillators start from rest, and done rises with the
new code once the count has passed back into the clk domain. pd rises again with done. A
start outside idle is ignored, and rst_n returns every domain to idle, with pd high, at
any time. No pin serves power-down, and the clk domain's clock is gated off in idle.

## 3 Operating conditions

The macro is specified over the conditions below. The three sign-off corners combine
them as tt (3.3 V, 1.2 V, 27 C), ss_cold (ss, 3.0 V, 1.08 V, -40 C, passives and bipolars
at wcs) and ff_hot (ff, 3.6 V, 1.32 V, 125 C, passives and bipolars at bcs).

| Quantity            | Least | Typical | Greatest | Unit |
|---------------------|-------|---------|----------|------|
| VDDA                | 3.0   | 3.3     | 3.6      | V    |
| VDDD                | 1.08  | 1.2     | 1.32     | V    |
| Junction temperature| -40   | 27      | 125      | C    |
| clk frequency       |       |         | 20       | MHz  |
| Trim soak           |       | 27      |          | C    |

trim[4:0] and test_mode must be held still during a conversion.

## 4 Characteristics

Every row of the locked specification and every row of the project's own is listed in
the next table with its worst figure over the corners. The run is the clean-clone CI run
of commit fad61fd (written CI fad61fd), which ran the sign-off of the macro and of the
drawn ramp_pair. "Schematic, ramp_pair extracted" means that bandgap and trim are
simulated as schematic transistor netlists and ramp_pair as its extracted layout
(capacitance only). The model rows compare the real-number model, whose figures come from
block runs at the same corner and temperature, with one period run of the transistors.
That run ended SIGNOFF FAIL for the macro only because the pending list named
reading_error_corrected under a key that signoff does not read as a row, and the key was
then corrected. ramp_pair ended SIGNOFF PASS.

| Row | Limit | Figure, worst | Corner | Source | Run | Status |
|---|---|---|---|---|---|---|
| whole_typical | ±1 count | -0.166 count | tt | schematic, ramp_pair extracted | CI fad61fd | met |
| whole | ±1 count | -0.211 count (-0.166 at tt, -0.067 at ss_cold) | ff_hot | schematic, ramp_pair extracted | CI fad61fd | met |
| supply_current | ≤ 160 uA | 110.6 uA | tt, 27 C | schematic, ramp_pair extracted | CI fad61fd | met |
| osc_frequency | ≤ 10 MHz | 1.268 MHz | ff_hot, -40 C | schematic, ramp_pair extracted | CI fad61fd | met |
| reading_error | ±3.0 C | +0.62 C (nine points from -0.50 to +0.62 C) | ff_hot, 125 C | schematic, ramp_pair extracted | CI fad61fd | met |
| trim_coverage | ±0.3 C | +0.23 C (24 samples from -0.19 to +0.23 C) | ff_hot, sample 1 | schematic, ramp_pair extracted | CI fad61fd | met |
| vref_drift | ≤ 60 ppm/C | 18.2 ppm/C (8.4 at tt, 12.8 at ff_hot) | ss_cold | schematic | CI fad61fd | met |
| startup | ≤ 20 us | 11.7 us (10.1 at ss_cold, 8.6 at ff_hot) | tt | schematic, ramp_pair extracted | CI fad61fd | met |
| model_agreement | ±0.3 C | +0.188 C (nine points from +0.111 to +0.188 C) | ff_hot, -40 C | model against transistors, ramp_pair extracted | CI fad61fd | met |
| logic_bench | 0 failures | 0 |  | model and RTL in Icarus | CI fad61fd | met |
| logic_reset | 0 unknown outputs | 0 |  | RTL in Icarus | CI fad61fd | met |
| flow_clock | ≤ 50 ns | 50 ns |  | OpenROAD flow | CI fad61fd | met |
| flow_setup | ≥ 0 ns | +14.243 ns, 5% derate | slow | OpenROAD flow | CI fad61fd | met |
| flow_hold | ≥ 0 ns | +0.066 ns, 5% derate | fast | OpenROAD flow | CI fad61fd | met |
| flow_route | 0 violations | 0 |  | OpenROAD flow | CI fad61fd | met |
| resolution (stretch) | ≤ 0.1 C a count | 0.0513 C a count | 125 C | model | CI fad61fd | met |
| untrimmed_spread (stretch) | ±5 C at 3 sigma | -3.83 to +2.02 C (-5.16 to +3.15 C in CI fad61fd) | tt | schematic, ramp_pair extracted | CI fe4d193 | met |
| trim_step_min (project) | ≥ 0.15 % | 0.1664 % | ss_cold | schematic, ramp_pair extracted | CI fad61fd | met |
| trim_step_max (project) | ≤ 0.185 % | 0.1670 % | tt | schematic, ramp_pair extracted | CI fad61fd | met |
| mu_max (project) | ≤ 0.97 | 0.9560 (0.9512 at tt, 0.9442 at ss_cold) | ff_hot, 125 C, code 31 | schematic, ramp_pair extracted | CI fad61fd | met |
| reading_error_corrected (project) | ±0.5 C | -0.39 C (the other eight points from -0.04 to +0.35 C) | ss_cold, 125 C | schematic, ramp_pair extracted | CI fe4d193 | met (-0.73 C in CI fad61fd, before the comparator loads changed) |
| core_phase_margin (project) | ≥ 45 degrees | 180 degrees (loop gain below 1 at every frequency) |  | schematic | CI fad61fd | met |
| core_positive_gain (project) | < 1 | 0.504 | ss_cold | schematic | CI fad61fd | met |
| comparator_hysteresis (project) | ≤ 1 mV | 0.133 mV, worst of 50 mismatch samples | tt | schematic | CI fad61fd | met |
| pd_current (project) | ≤ 1 uA | 0.068 uA (0.0056 at tt, 0.0046 at ss_cold) | ff_hot | schematic, ramp_pair extracted | CI fad61fd | met |
| wake_time (project) | ≤ 20 us | 11.7 us (9.0 at ss_cold, 10.8 at ff_hot) | tt | schematic, ramp_pair extracted | CI fad61fd | met |
| gain_error (ramp_pair) | 0 to 3.5 % | 2.60 % (1.66 % at tt, 0.41 % at ff_hot) | ss_cold | extracted layout | CI fad61fd | met |
| pd_current (ramp_pair) | ≤ 1 uA | 0.061 uA (0.0023 at tt, 0.0019 at ss_cold) | ff_hot | extracted layout | CI fad61fd | met |

pd_current is read from a transient of the whole macro with pd high, in which the nodes
that power-down must hold (O2 of both comparators, the start-up node and the three bias
nodes) start at mid-rail and are read after they have been pulled to their rails, so a
node left floating would show as crossbar current. wake_time runs from pd falling, with
the macro powered down before it, to VREF within 1% of its final value. At the four
crossings of the ranges in the record "Shortest benches at the crossings of the ranges"
(`make crossings`, power-down design, commit 69aa6eb, schematic with ramp_pair extracted),
whose passives and bipolars sit opposite to the MOS corner, the start-up takes 9.7 to
11.7 us, the wake-up 9.8 to 11.0 us and the power-down current is at most 0.055 uA. The
start-up overshoots at the typical and cold corners, with VREF reaching about 1.3 V before
it settles, while run is still low.

The design resolution is A/8192 = 0.0525 C a count, from the constants of section 10. The
resolution row measures 0.0513 C a count on the model between 124 and 126 C.

### 4.1 Accuracy of trimmed parts

The rows above judge the nominal part at each corner. A real part adds its mismatch, and
the accuracy of a trimmed population is given by the record "Reading spread after one
trim" (`make spread`, commit 2fda033, schematic with ramp_pair extracted, fixed seeds 1 to
16 at tt and 1 to 8 at ss_cold and ff_hot). Each sample is trimmed once at 27 C, 3.3 V and
1.2 V by the trim procedure and read at -40 and 125 C at the corner's supplies. The next
table gives the mean and sigma of the reading error with the band of mean plus and minus
3 sigma, for the line and for the corrected law of section 5.1. No row judges it. The
plan's goal is a band within ±1.5 C.

| Corner | Samples | Law | At -40 C, mean ± sigma (C) | Band (C) | At 125 C, mean ± sigma (C) | Band (C) |
|---|---|---|---|---|---|---|
| tt | 16 | line | +0.53 ± 0.24 | -0.18 to +1.24 | +0.24 ± 0.43 | -1.05 to +1.52 |
| tt | 16 | corrected | +0.10 ± 0.24 | -0.63 to +0.82 | -0.12 ± 0.42 | -1.38 to +1.14 |
| ss_cold | 8 | line | +0.63 ± 0.21 | -0.01 to +1.27 | -0.32 ± 0.39 | -1.49 to +0.85 |
| ss_cold | 8 | corrected | +0.20 ± 0.22 | -0.46 to +0.86 | -0.67 ± 0.38 | -1.82 to +0.48 |
| ff_hot | 8 | line | +0.47 ± 0.22 | -0.19 to +1.13 | +0.67 ± 0.35 | -0.39 to +1.74 |
| ff_hot | 8 | corrected | +0.04 ± 0.23 | -0.64 to +0.71 | +0.31 ± 0.35 | -0.74 to +1.35 |

Every band lies well inside the ±3.0 C of the specification. Nine of the twelve meet the
±1.5 C goal. The three misses are at 125 C and are set by the corner's mean, not by
mismatch. VREF rises from 27 to 125 C at ss_cold and falls further than the typical
part's at ff_hot (section 6), because the hbt corner shifts VBE and with it the PTAT share
at which VREF is flat. The trim at 27 C removes a gain error only, so the corner's tilt of
VREF stays in the reading at 125 C. The split of the
sigma by source is in the bandgap mismatch note, section 7. Its largest shares at 125 C
are the area error of Q1 and Q2, the core mirror and the NMOS pair.

## 5 Transfer function

The typical part at trim code 16 gives the periods, codes and readings of the next
table. They come from one period run at each temperature (typical corner, schematic,
ramp_pair extracted, record "Oscillator periods and conversion time", `make periods`,
commit c860312). The code is 8192·mu before rounding. The reading follows the minimax
line, so the typical part itself reads a few tenths of a degree off. The corrected reading
follows the law of section 5.1, and both readings use the constants of commit a088659, made before the comparator loads became
series pairs and the constants were refit (section 10).

| Temperature (C) | Tp (ns) | Tr (ns) | mu       | Code   | Reading (C) | Corrected (C) |
|-----------------|---------|---------|----------|--------|-------------|---------------|
| -40             | 986.04  | 1789.18 | 0.551112 | 4514.7 | -39.60      | -40.03        |
| 27              | 989.91  | 1402.93 | 0.705600 | 5780.3 | 26.63       | 27.04         |
| 125             | 1005.45 | 1074.19 | 0.936001 | 7667.7 | 125.40      | 125.04        |

The transfer curve (code and reading by the line against temperature) and the error
after trim against temperature are shown below. The error plot has one curve for each
reading law at each corner. They come from the real-number model running full 13-bit
conversions in 5 C steps (record "Model transfer curve", `make transfer`, plotted by
`make plots`). At each corner the model's VPTAT, VREF and converter laws come from block
runs at -40, 27 and 125 C (bandgap and trim schematic, ramp_pair extracted), fitted to
second-order temperature laws, and the part is trimmed once on the model at 27 C. Each
code is read by the line and by the corrected law of section 5.1. The record was made on
the design of commit c860312 with the constants of section 5.1. The rows reading_error
and reading_error_corrected of section 4 give the same laws on the transistors at -40, 27
and 125 C.

The worst error after trim on the model is given in the next table.

| Corner  | Trim code | Line (C) | At (C) | Corrected law (C) | At (C) |
|---------|-----------|----------|--------|-------------------|--------|
| tt      | 16        | +0.575   | -40    | +0.214            | 65     |
| ss_cold | 21        | +0.575   | -40    | -0.303            | 125    |
| ff_hot  | 12        | +0.679   | -40    | +0.308            | -5     |

![Code and reading against temperature, model](plots/transfer.png)

![Error after one trim at 27 C against temperature by both reading laws, model](plots/error.png)

### 5.1 Corrected reading law

The line leaves the curvature of VBE and of the comparator delay share in the reading,
about ±0.40 C on the typical part. A host that can afford a multiply reads instead with

    T = c0 + c1·mu + c2·mu²,   mu = code/8192

whose constants are a minimax fit of their own, so they are not the line's A and B with a
squared term added. Both laws were fitted by `make constants` (tools/fit_constants.py,
commit 58acf51) on the typical part, bandgap and trim schematic, ramp_pair extracted, at
-40, -25, -10, 0, 10, 27, 40, 55, 70, 85, 100, 115 and 125 C, with the constants and worst
errors of the next table. The points of both fits are in doc/records/reading_laws.csv.

| Law       | Constants                                        | Worst error, -40 to 125 C |
|-----------|--------------------------------------------------|---------------------------|
| Line      | A = 429.5799, B = -276.6121                      | 0.411 C                   |
| Corrected | c0 = -289.2801, c1 = 464.6541, c2 = -23.4369     | 0.041 C                   |

![Error of both laws on the typical part against temperature, schematic with ramp_pair extracted](plots/reading_laws.png)

The residual is that of the typical part at its own points. A trimmed part at another
corner keeps the error of its own curvature and supply, which the reading bench gives for
both laws at -40, 27 and 125 C (rows reading_error and reading_error_corrected). At tt
alone (`signoff sim signoff/pantherm.toml reading --corner tt`, commit e07c50b, ramp_pair
extracted, bandgap and trim schematic) it gave the errors of the next table. The slow and
fast corners have not yet been run with the corrected law.

| Temperature (C) | Line (C) | Corrected (C) |
|-----------------|----------|---------------|
| -40             | +0.398   | -0.023        |
| 27              | -0.369   | +0.032        |
| 125             | +0.398   | +0.039        |

The host command prints the corrected reading of a 13-bit result, or the line's with `--line`:

    python3 -m pantherm.reading 5765

## 6 Reference voltage

VREF against temperature at the three corners is shown below. It comes from a DC
temperature sweep of bandgap and trim (schematic) at trim code 16, with the 5 pF
decoupling of ramp_pair on VREF and VPTAT (record "VREF against temperature",
`make vref`).

![VREF against temperature at tt, ss_cold and ff_hot](plots/vref.png)

The same sweep gives the values below. The box drift is the vref_drift row's method
applied to the 1 C sweep.

| Corner  | At -40 C (V) | At 27 C (V) | At 125 C (V) | Box drift (ppm/C) |
|---------|--------------|-------------|--------------|-------------------|
| tt      | 1.05040      | 1.05191     | 1.05093      | 8.98              |
| ss_cold | 1.05411      | 1.05683     | 1.05760      | 19.98             |
| ff_hot  | 1.04826      | 1.04906     | 1.04707      | 11.61             |

VREF enters the reading only through the ratio mu. The sweep was made before power-down
was added (commit 3a0f739). The power-down switches of the bandgap leak under 0.1 nA, and
the drift row at tt moved from 8.97528 to 8.97512 ppm/C with them (drift bench, schematic,
outside CI).

## 7 Supply current

The supply current of the macro in conversion and in power-down is given in the next
table. The analog figures are transistor runs of the CI run (CI fad61fd, schematic with
ramp_pair extracted). The whole bench runs the logic in d_cosim, which draws no current,
so its supply_current figure holds the analog macro and the buffers of run and pd only.
The logic figures are estimates from the power report of the OpenROAD flow in the same
run (flow/run_flow.sh), at a conversion's activity (clk at 20 MHz, osc_ptat and osc_ref at
their typical periods of 967.5 and 1375.0 ns) and in idle (clk alone, both clock gates
closed, the oscillator domains in reset), at the flow's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) corners. They are not simulations of the transistors.

| State | Analog macro, transistors | Logic, flow estimate | Sum |
|---|---|---|---|
| Conversion, tt, 27 C | 110.6 uA (supply_current row) | 14.10 uW, 13.1 uA (slow); 21.40 uW, 16.2 uA (fast) | 123.7 to 126.8 uA |
| Power-down, tt, 27 C | 0.0056 uA (pd_current row) | 0.618 uW, 0.57 uA (slow); 0.582 uW, 0.44 uA (fast) | 0.45 to 0.58 uA |
| Power-down, worst corner | 0.068 uA at ff_hot (pd_current row) | 0.57 uA (slow) | 0.64 uA |

The whole bench also prints its conversion current at the other corners, which no row
judges: 75.9 uA at ss_cold and 164.0 uA at ff_hot (CI fad61fd). While the bandgap wakes
up, with run still low, the analog macro draws about 123.0 uA at tt (one transient of the
macro with run low, schematic with ramp_pair extracted, outside CI).

The mean current over a frame is computed, not simulated, from the figures above. With
one conversion in a 33 ms frame at tt and 27 C, the conversion lasts 8.147 ms from the
start to done (section 8), of which the wake-up wait is 25.6 us. With the fast-corner
logic estimate the conversion current is 126.8 uA, the wake-up 139.2 uA and the
power-down 0.58 uA, so the mean is

    (126.8·8.121 + 139.2·0.026 + 0.58·24.853) uA·ms / 33 ms = 31.8 uA

and 31.0 uA with the slow-corner estimate. The conversion alone is 30.4 to 31.2 uA of it,
so the mean is set by the analog macro's conversion current and the conversion time,
which the larger charge copies lengthened by 2 %. The plan for power-down expected at most
30 uA, which these figures exceed by up to 1.8 uA.

Bandgap and trim alone draw the VDDA currents below, from the VREF sweep of section 6
(schematic, `make vref`, made before power-down was added). The converters, comparators
and logic are not in that sweep.

| Corner  | At -40 C (uA) | At 27 C (uA) | At 125 C (uA) |
|---------|---------------|--------------|---------------|
| tt      | 33.0          | 42.3         | 55.6          |
| ss_cold | 29.9          | 38.4         | 50.5          |
| ff_hot  | 36.8          | 47.1         | 61.9          |

## 8 Conversion time

A conversion lasts from the start sample to done. The clk domain first waits 512 clk
periods with pd low while the bandgap restarts. The PTAT domain then waits up to one
period for the first edge, five more through its reset synchroniser and the four
settling periods, and then 8192 periods of gate. The VREF domain needs three edges to
see the gate close and raise its flag, and the flag and the handshake take seven clk
periods. Each crossing can wait one more period of its receiving clock, so the longest
time is

    8198·Tp + 4·Tr + 521 clk periods

which is 70·Tp + 4·Tr + 521 clk periods in test mode. With a 20 MHz clk and the typical
periods of section 5 (record "Oscillator periods and conversion time", `make periods`,
commit c860312) the times are as follows.

| Temperature (C) | Tp (ns) | Tr (ns) | Conversion (ms) | Test mode (us) |
|-----------------|---------|---------|-----------------|----------------|
| -40             | 986.04  | 1789.18 | 8.117           | 102.2          |
| 27              | 989.91  | 1402.93 | 8.147           | 101.0          |
| 125             | 1005.45 | 1074.19 | 8.273           | 100.7          |

Tp changes little with temperature because VPTAT and the charge current are both PTAT. The
bandgap is awake within 11.7 us at every corner (wake_time row, CI fad61fd) and at the
four crossings of the crossings record (section 4), both on the schematic with ramp_pair
extracted, so the wait of 25.6 us leaves at least 13.9 us to spare there. The conversion
time at the other corners was not measured. The crossings record ("Shortest benches at the
crossings of the ranges", `make crossings`, schematic with ramp_pair extracted) gives Tp
at code 0 between 768 and 1156 ns at its four corners, which would make a conversion at
code 0 last between 6.3 and 9.5 ms, plus the wait.

## 9 Reading noise (estimate)

The reading noise is an estimate. ngspice has no periodic noise analysis and its devices
are silent in transient, so the noise comes from .noise analyses at a DC operating point,
typical corner, on the schematic (record "Reading noise estimate", `make noise`). Three
causes are counted:

- The comparator alone, held at its trip point and loaded by the first gates of its
  phase driver. Its output noise above the oscillation frequency is referred to the input
  by the gain there and divided by the ramp slope. The self-chopping cancels the noise
  below the oscillation frequency.
- The PTAT charge copy with the bandgap core behind it. Its current noise is integrated
  over one half-period and divided by the charge current.
- VPTAT/VREF, and the ratio of the two charge currents, each averaged over the 8192-period
  gate. This keeps the flicker noise, which is not independent from edge to edge, and
  cancels the core noise that both charge copies share.

Edge errors are taken as independent, so over a conversion the 16384 PTAT edges and the
16384·mu VREF edges add in quadrature. For the charge current the larger of the edge sum
and the gate average is used. Noise below 1 Hz is counted as drift. The rppd resistors
were checked to make noise in every analysis. The results are in the next table.

| Temperature (C) | Edge jitter, PTAT (ps rms) | Edge jitter, VREF (ps rms) | Code (counts rms) | Reading (C rms) |
|-----------------|----------------------------|----------------------------|-------------------|-----------------|
| -40             | 191                        | 235                        | 0.273             | 0.014           |
| 27              | 165                        | 185                        | 0.340             | 0.018           |
| 125             | 150                        | 152                        | 0.441             | 0.023           |

The ratio of the two charge currents averaged over the gate is the largest term,
followed by VPTAT/VREF, and the comparator adds under 0.03 count. The estimate is well
below one count (0.053 C), so the quantisation of the code sets the reading's
repeatability. The wiring of the extracted comparator output is not in the comparator
analysis.

## 10 Trim procedure

Each part is trimmed once. It is soaked at 27 C and converted at trim code 16, and the
trim procedure turns that code into the trim code to program:

    python3 -m pantherm.trim 5762

The procedure recovers VPTAT/VREF from mu by removing the comparator delay share d,
x = mu·(1 + d) - d, and does the same for the typical part's mu at 27 C. Each code selects
a VPTAT tap and a ganged VREF tap. The VPTAT taps are spaced geometrically at 0.167 %, and
the VREF tap scales the PTAT share of VREF by 0.6 of that step, so that the trim corrects
the PTAT current as well as VPTAT. Each code then scales VPTAT/VREF by 1 + s, and the
code is

    k = k0 + ln(x_target/x_read)/ln(1 + s)

rounded to the nearest integer, where k0 is the code applied during the reading (16
unless --code gives another). A code that rounds into 0 to 31 is returned as it is. A part
that needs a code outside 0 to 31 is outside the trim range, and the procedure stops with
an error instead of returning a clamped code, so the part can be rejected at test. The
benches apply the nearest end code to such a part, so that their rows show how far it
misses. The constants below were fitted by `make constants` on the typical part, with
bandgap and trim as schematics and ramp_pair extracted.

| Constant       | Value     | Meaning                                   |
|----------------|-----------|-------------------------------------------|
| mu_target      | 0.7058887 | mu of the typical part at 27 C, code 16   |
| step s         | 0.0012840 | VPTAT/VREF ratio of adjacent codes, less one |
| delay_share d  | 0.0403591 | comparator delay as a share of VREF       |
| A              | 429.5799  | slope of the reading law, C               |
| B              | -276.6121 | offset of the reading law, C              |

These are the constants of commit 58acf51 (`make constants`, 15 period runs), which CI
checks against a new fit. By design, codes 0 to 31 move the reading by about -5.8 to
+5.6 C from code 16. The reading line is a minimax line over -40 to 125 C on the typical
part, whose worst error is 0.40 C, so a trimmed part may read up to about that much off at
27 C itself.

## 11 Layout

The three analog blocks are drawn by short scripts from the PDK's parameterised cells
(layout/ramp_pair.py, layout/bandgap.py, layout/trim.py). Each has its own sign-off
configuration with DRC, LVS, extraction, a LEF abstract written by Magic and one row on the
block alone (signoff/ramp_pair.toml, signoff/bandgap.toml, signoff/trim.toml). The
macro's benches simulate ramp_pair from its extraction, while bandgap and trim are still
simulated as schematics in the macro (section 12). The next table gives the size of each
block from the bounding box of its drawn layout (`make area` on the GDS of commit 931dd64),
and of pantherm_ctrl from the die of the stock flow on the same RTL.

| Block | Width (um) | Height (um) | Area (um²) | Source |
|---|---:|---:|---:|---|
| ramp_pair | 694.0 | 121.8 | 84,543 | drawn |
| bandgap | 591.5 | 127.8 | 75,578 | drawn |
| trim | 515.9 | 79.0 | 40,766 | drawn |
| pantherm_ctrl | 151.1 | 151.1 | 22,828 | flow, 6,044 um² of cells at 46 % utilisation |
| sum | | | 223,715 | |

ramp_pair holds the two converters. Its four ramp capacitors form a common-centroid quad
with dummies, the charge copies are interdigitated, and the two comparators are mirrored
copies, each with the small PMOS that holds its O2 node at VDDA while the converter is
stopped. In each comparator the four loads are series pairs of half-length devices at
full width, placed in one common centroid. The record "Oscillator lock near mu of 2/3"
(`make lock`, tt, schematic with ramp_pair extracted, commit 00174c9) steps the
temperature by 0.02 C across mu = 2/3 and finds no lock: mu crosses 2/3 between 10.00 and
10.02 C and rises there at 1958 ppm/C against 2333 ppm/C of the reading law. A lock range
narrower than that step is not excluded.

In the bandgap, Q1 (16 units) and Q2 (128) form a 12 by 12 common-centroid array in the
order of the netlist, inside a ring of 52 dummy npn13G2 units, and Q3 (4 by 4) has a ring
of 20 dummies of its own. Every dummy has all its terminals on VSS. The PMOS mirror (XMP1
as eight fingers with XMP2 at the centre) and its cascodes, and the NMOS pair (XMN1 as
eight fingers with XMN2 at the centre) and its cascodes, are interdigitated with a dummy at
each end. R1, RB and RN are rppd stripes in series with a dummy stripe at each end. The
NMOS pair's devices are 40 um deep, so a substrate tie strip stands between each two of
them, joined on Metal1 to the tap ring at both ends.

In trim, the four VREF and four VPTAT PTAT copies lie in one PMOS row in the order ABBA
ABBA, with their cascodes in the same order and a dummy at each end. Each string's 31 steps
lie side by side in one row, each node running straight down to its pass gate of the tap
tree, and the long bottom segments are straight stripes, four for VREF and eight for
VPTAT. Every row of steps and stripes has a dummy at each end.

LU.b of the kit's latch-up rules allows at most 20 um from any part of N+ Activ in PWell
to a substrate tie. The kit's KLayout deck passes a shape once any part of it is within
reach, so `make ties` (tools/substrate_ties.py, part of `make test`) measures every part.
On the GDS of commit 931dd64 the farthest part lies 11.13 um from a tie in bandgap,
2.27 um in ramp_pair and 2.27 um in trim.

The floorplan below places the blocks side by side as drawn, with pantherm_ctrl as an
outline. No top-level routing is drawn.

![Floorplan of the blocks side by side, made by layout/floorplan_png.py](../layout/floorplan.png)

![ramp_pair layout](../layout/ramp_pair.png)

![bandgap layout](../layout/bandgap.png)

![trim layout](../layout/trim.png)

## 12 Rows not met

The following rows and items are not met, each with its reason.

| Item | Status | Reason |
|---|---|---|
| CI time | over the aim | CI took 78.2 minutes (CI fe4d193) against the 30 minute aim. The rows are bound by their total work (about 530 run-minutes, of which the trim bench takes 173, whole 112, model 105 and reading 66), and a comparator flip still takes about 280 time points, because every larger step tried ends in a NaN iterate of the PSP103 models |
| frame mean current | over the plan | 31.0 to 31.8 uA computed over a 33 ms frame (section 7) against the 30 uA that the plan for power-down set, almost all of it the conversion itself |
| accuracy of trimmed parts (goal of the plan) | unmet at three of twelve bands | section 4.1, where the line reaches +1.52 C at tt and +1.74 C at ff_hot, and the corrected law -1.82 C at ss_cold, all at 125 C and set by the corner's mean |
| circuit fault that moves a model figure | not judged as written | top_trim_pins_swapped is caught by trim_step_min on the transistors. Aimed at model_agreement, its rerun of the model bench at nine points on the one core that the fault phase gives each of five faults would take about 45 minutes, an estimate from the model bench's point times in CI fad61fd |
| bandgap and trim in the macro | open | both blocks are drawn and pass their own sign-off, but the macro's rows still run on their schematics. The start-up and wake-up benches read the start-up devices by instance name, which the extraction does not keep, and the constants and the records must be refit and rerun on the extracted macro |
