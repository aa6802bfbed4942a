# pantherm temperature sensor macro

## 1 Description

pantherm is an on-die temperature sensor macro for image-sensor chips on IHP SG13G2,
placed beside the pixel array to feed dark-current and black-level correction. It runs
from a 3.0 to 3.6 V analog supply on sg13_hv devices and a 1.08 to 1.32 V logic supply,
and reads -40 to 125 C within ±3.0 C after one trim at 27 C.

A self-biased npn13G2 bandgap core makes a PTAT current. Copies of it feed the VREF
string, which sits on a diode, and the 32-tap VPTAT string, whose tap is chosen by the
five static pins trim[4:0]. Two ping-pong ramp converters on cap_cmim turn VPTAT and VREF
into periods Tp and Tr. In each converter the comparator output is the phase itself, so
the comparator inputs are swapped at every crossing and the comparator offset cancels
over each period. Both converters share the charge current and the capacitor size, so
the period ratio is mu = Tp/Tr, close to VPTAT/VREF. The conversion logic counts VREF
periods while 8192 PTAT periods pass, so the code is 8192·mu, and the reading is

    T = 430.14·code/8192 - 276.00 C

with both constants fixed at design for every part. The comparator delay does not cancel
in mu. It is part of the constants, which were fitted on the typical part with the
converters extracted.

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

A start pulse in idle raises the internal run signal, both oscillators start from rest,
and done rises with the new code once the count has passed back into the clk domain. A
start outside idle is ignored, and rst_n returns every domain to idle at any time.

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
of commit 3a0f739 (written CI 3a0f739), which ran the sign-off of the macro and of the
drawn ramp_pair. "Schematic, ramp_pair extracted" means that bandgap and trim are
simulated as schematic transistor netlists and ramp_pair as its extracted layout
(capacitance only). The model rows compare the real-number model, whose figures come from
block runs at the same corner and temperature, with one period run of the transistors.

| Row | Limit | Figure, worst | Corner | Source | Run | Status |
|---|---|---|---|---|---|---|
| whole_typical | ±1 count | -0.037 count | tt | schematic, ramp_pair extracted | CI 3a0f739 | met |
| whole | ±1 count | -0.037 count (+0.024 at ss_cold, -0.024 at ff_hot) | tt | schematic, ramp_pair extracted | CI 3a0f739 | met |
| supply_current | ≤ 160 uA | 110.7 uA | tt, 27 C | schematic, ramp_pair extracted | CI 3a0f739 | met |
| osc_frequency | ≤ 10 MHz | 1.311 MHz | ff_hot, -40 C | schematic, ramp_pair extracted | CI 3a0f739 | met |
| reading_error | ±3.0 C | +0.53 C (nine points from -0.39 to +0.53 C) | ss_cold, -40 C | schematic, ramp_pair extracted | CI 3a0f739 | met |
| trim_coverage | ±0.3 C | -0.25 C (24 samples from -0.25 to +0.23 C) | ff_hot, sample 5 | schematic, ramp_pair extracted | CI 3a0f739 | met |
| vref_drift | ≤ 60 ppm/C | 20.0 ppm/C (9.0 at tt, 11.6 at ff_hot) | ss_cold | schematic | CI 3a0f739 | met |
| startup | ≤ 20 us | 16.2 us (13.1 at tt, 10.3 at ss_cold) | ff_hot | schematic, ramp_pair extracted | CI 3a0f739 | met |
| model_agreement | ±0.3 C | +0.129 C (nine points from +0.033 to +0.129 C) | ss_cold, -40 C | model against transistors, ramp_pair extracted | CI 3a0f739 | met |
| logic_bench | 0 failures | 0 | | model and RTL in Icarus | CI 3a0f739 | met |
| logic_reset | 0 unknown outputs | 0 | | RTL in Icarus | CI 3a0f739 | met |
| flow_clock | ≤ 50 ns | 50 ns | | OpenROAD flow | CI 3a0f739 | met |
| flow_setup | ≥ 0 ns | +14.262 ns, 5% derate | slow | OpenROAD flow | CI 3a0f739 | met |
| flow_hold | ≥ 0 ns | +0.066 ns, 5% derate | fast | OpenROAD flow | CI 3a0f739 | met |
| flow_route | 0 violations | 0 | | OpenROAD flow | CI 3a0f739 | met |
| resolution (stretch) | ≤ 0.1 C a count | 0.0513 C a count at every corner | 125 C | model | CI 3a0f739 | met |
| untrimmed_spread (stretch) | ±5 C at 3 sigma | -5.65 to +5.54 C | tt | schematic, ramp_pair extracted | CI 3a0f739 | unmet |
| trim_step_min (project) | ≥ 0.15 % | 0.1664 % | | schematic | CI 3a0f739 | met |
| trim_step_max (project) | ≤ 0.185 % | 0.1670 % | | schematic | CI 3a0f739 | met |
| mu_max (project) | ≤ 0.97 | 0.9600 | ff_hot, 125 C, code 31 | schematic, ramp_pair extracted | CI 3a0f739 | met |
| core_phase_margin (project) | ≥ 45 degrees | 180 degrees (loop gain below 1 at every frequency) | | schematic | CI 3a0f739 | met |
| core_positive_gain (project) | < 1 | 0.504 | ss_cold | schematic | CI 3a0f739 | met |
| comparator_hysteresis (project) | ≤ 1 mV | 0.132 mV, worst of 50 mismatch samples | | schematic | CI 3a0f739 | met |
| gain_error (ramp_pair) | 0 to 3.5 % | 2.32 % (1.34 % at tt, 0.08 % at ff_hot) | ss_cold | extracted layout | CI 3a0f739 | met |

The design resolution is A/8192 = 0.0525 C a count, from the constants of section 10. The
resolution row measures 0.0513 C a count on the model between 124 and 126 C.

Mismatch left after the trim is not judged by a row. In the record "Reading spread after
one trim" (`make spread`, tt, 16 fixed-seed samples, schematic with ramp_pair extracted)
the 3 sigma band of the reading error after one trim at 27 C is -0.70 to +1.58 C at -40 C
and -1.25 to +1.99 C at 125 C. That record was made before the start-up injector was
widened, which moved the constants only in their seventh digit.

## 5 Transfer function

The typical part at trim code 16 gives the periods, codes and readings of the next
table. They come from one period run at each temperature (typical corner, schematic,
ramp_pair extracted, record "Oscillator periods and conversion time", `make periods`).
The code is 8192·mu before rounding. The reading follows the minimax line, so the
typical part itself reads a few tenths of a degree off.

| Temperature (C) | Tp (ns) | Tr (ns) | mu       | Code   | Reading (C) |
|-----------------|---------|---------|----------|--------|-------------|
| -40             | 955.34  | 1738.16 | 0.549628 | 4502.5 | -39.59      |
| 27              | 967.46  | 1375.04 | 0.703581 | 5763.7 | 26.64       |
| 125             | 990.75  | 1061.65 | 0.933220 | 7644.9 | 125.41      |

The transfer curve (code and reading against temperature) and the error after trim
against temperature are shown below, with one curve at each corner. They come from the
real-number model running full 13-bit conversions in 5 C steps (record "Model transfer
curve", `make transfer`, plotted by `make plots`). At each corner the model's VPTAT, VREF
and converter laws come from block runs at -40, 27 and 125 C (bandgap and trim
schematic, ramp_pair extracted), fitted to second-order temperature laws, and the part is
trimmed once on the model at 27 C. The worst error after trim is +0.54 C at tt, +0.65 C
at ss_cold and +0.60 C at ff_hot, each at -40 C. On the transistors, the reading_error
row (section 4) gives -0.39 to +0.53 C at -40, 27 and 125 C at the three corners.

![Code and reading against temperature, model](plots/transfer.png)

![Error after one trim at 27 C against temperature, model](plots/error.png)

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

VREF enters the reading only through the ratio mu.

## 7 Supply current

The mean current from both supplies during conversion is 110.7 uA at tt and 27 C, against
the specification's 160 uA (supply_current row, whole bench, test-mode conversions,
schematic with ramp_pair extracted, CI 3a0f739). It was not measured at the other corners
or temperatures.

Bandgap and trim alone draw the VDDA currents below, from the VREF sweep of section 6
(schematic, `make vref`). The converters, comparators and logic are not in that sweep.

| Corner  | At -40 C (uA) | At 27 C (uA) | At 125 C (uA) |
|---------|---------------|--------------|---------------|
| tt      | 33.0          | 42.3         | 55.6          |
| ss_cold | 29.9          | 38.4         | 50.5          |
| ff_hot  | 36.8          | 47.1         | 61.9          |

## 8 Conversion time

A conversion lasts from the start sample to done. The PTAT domain waits up to one period
for the first edge, five more through its reset synchroniser and the four settling
periods, and then 8192 periods of gate. The VREF domain needs three edges to see the
gate close and raise its flag, and the flag and the handshake take seven clk periods.
Each crossing can wait one more period of its receiving clock, so the longest time is

    8198·Tp + 4·Tr + 9 clk periods

which is 70·Tp + 4·Tr + 9 clk periods in test mode. With a 20 MHz clk and the typical
periods of section 5 (`make periods`) the times are as follows.

| Temperature (C) | Tp (ns) | Tr (ns) | Conversion (ms) | Test mode (us) |
|-----------------|---------|---------|-----------------|----------------|
| -40             | 955.34  | 1738.16 | 7.839           | 74.3           |
| 27              | 967.46  | 1375.04 | 7.937           | 73.7           |
| 125             | 990.75  | 1061.65 | 8.127           | 74.0           |

Tp changes little with temperature because VPTAT and the charge current are both PTAT.
The conversion time at the other corners was not measured. The crossings record
("Shortest benches at the crossings of the ranges", `make crossings`, schematic with
ramp_pair extracted) gives Tp at code 0
between 767 and 1155 ns at its four corners, which would make a conversion at code 0 last
between 6.3 and 9.5 ms.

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
x = mu·(1 + d) - d, and does the same for the typical part's mu at 27 C. The VPTAT taps
are spaced geometrically, each code scaling VPTAT by 1 + s, so the code is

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
| mu_target      | 0.7035814 | mu of the typical part at 27 C, code 16   |
| step s         | 0.0016584 | VPTAT ratio of adjacent codes, less one   |
| delay_share d  | 0.0322099 | comparator delay as a share of VREF       |
| A              | 430.1445  | slope of the reading law, C               |
| B              | -276.0048 | offset of the reading law, C              |

By design, codes 0 to 31 move the reading by about -8.0 to +7.5 C from code 16. The reading line is
a minimax line over -40 to 125 C on the typical part, whose worst error is 0.42 C, so a
trimmed part may read up to about that much off at 27 C itself.

## 11 Layout

ramp_pair, the two converters with their matched ramp capacitors and charge mirrors, is
drawn by script from the PDK's parameterised cells. It measures 618 by 122 um and has no
DRC error and an LVS match of its 218 devices (CI 3a0f739). The four ramp capacitors
form a common-centroid quad with dummies, the charge copies are interdigitated, and the
two comparators are mirrored copies. Only ramp_pair is drawn. Bandgap and trim are
simulated as schematics.

![ramp_pair layout](../layout/ramp_pair.png)

## 12 Rows not met

The following rows and items are not met, each with its reason.

| Item | Status | Reason |
|---|---|---|
| untrimmed_spread (stretch) | unmet | the 3 sigma band of -5.65 to +5.54 C at tt exceeds ±5 C, while the trim still brings every sample within ±0.3 C |
| CI time | over the aim | CI took 62.9 minutes (CI 3a0f739) against the 30 minute aim. A comparator flip still takes about 280 time points and every larger step tried ends in a NaN iterate of the PSP103 models, and the model bench with its planted fault adds about 95 minutes of CPU |
| ramp_pair layout | open | the cross-coupled comparator loads are single devices, not in common centroid, and the lock record found no lock, but its nearest run was 0.08 C from mu = 2/3, so a narrower lock range is not excluded |
