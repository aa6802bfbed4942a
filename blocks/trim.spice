* ==============================================================================
* trim.spice    reference strings, tap trees and level-up
* ==============================================================================

.subckt trim VDDA VDDD VSS VBP VBPC E3 VREF VPTAT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* ------------------------------------------------------------------------------
* PTAT copies, 2.5 uA each
* ------------------------------------------------------------------------------
* Same pair as the core mirror (XMP and XMPC in the bandgap), so each copy
* gives the core branch current.
XMPREF1   REFS1 VBP   VDDA  VDDA sg13_hv_pmos w=4u l=8u
XMPCREF1  R31   VBPC  REFS1 VDDA sg13_hv_pmos w=4u l=4u
XMPREF2   REFS2 VBP   VDDA  VDDA sg13_hv_pmos w=4u l=8u
XMPCREF2  R31   VBPC  REFS2 VDDA sg13_hv_pmos w=4u l=4u
XMPREF3   REFS3 VBP   VDDA  VDDA sg13_hv_pmos w=4u l=8u
XMPCREF3  R31   VBPC  REFS3 VDDA sg13_hv_pmos w=4u l=4u
XMPREF4   REFS4 VBP   VDDA  VDDA sg13_hv_pmos w=4u l=8u
XMPCREF4  R31   VBPC  REFS4 VDDA sg13_hv_pmos w=4u l=4u
XMPPT1    PTS1  VBP   VDDA  VDDA sg13_hv_pmos w=4u l=8u
XMPCPT1   T31   VBPC  PTS1  VDDA sg13_hv_pmos w=4u l=4u
XMPPT2    PTS2  VBP   VDDA  VDDA sg13_hv_pmos w=4u l=8u
XMPCPT2   T31   VBPC  PTS2  VDDA sg13_hv_pmos w=4u l=4u
XMPPT3    PTS3  VBP   VDDA  VDDA sg13_hv_pmos w=4u l=8u
XMPCPT3   T31   VBPC  PTS3  VDDA sg13_hv_pmos w=4u l=4u
XMPPT4    PTS4  VBP   VDDA  VDDA sg13_hv_pmos w=4u l=8u
XMPCPT4   T31   VBPC  PTS4  VDDA sg13_hv_pmos w=4u l=4u

* ------------------------------------------------------------------------------
* VREF string, 32 taps
* ------------------------------------------------------------------------------
* Each code scales the PTAT share of VREF by 0.6 times the VPTAT step (0.100 %
* against 0.167 %), so the trim moves the PTAT current as well as VPTAT. An area
* error of Q1 and Q2, or an offset of the core mirror, then leaves 0.4 of its
* slope error in VREF after the trim. A full share would cancel it, but would
* shrink the trim range to 0.62 of its reach, and sample 1 of the trim bench at
* ss_cold (-4.9 C at 27 C from bandgap and trim alone) would fall outside. 0.6
* keeps 0.77 of the reach. Tap 16 equals the former single resistor (w=2u
* l=308u), so VREF stays at 1.05 V at 27 C and code 16. The steps are w=8u to
* keep them near 1 um long.
* XRR00 is drawn as four straight stripes in series. Each added stripe brings
* two heads (35 Ohm), so the stripes are shorter by three heads (0.270 um each)
* than a quarter of the former 303.135 um, and every tap stays within 0.002 %
* of its former resistance. All steps are on the 5 nm grid on which Magic reads
* the layout.
XRR00A RA1   E3  VSS rppd w=2u l=75.580u
XRR00B RA2   RA1 VSS rppd w=2u l=75.580u
XRR00C RA3   RA2 VSS rppd w=2u l=75.580u
XRR00D R00   RA3 VSS rppd w=2u l=75.580u
XRR01  R01   R00 VSS rppd w=8u l=0.930u
XRR02  R02   R01 VSS rppd w=8u l=0.930u
XRR03  R03   R02 VSS rppd w=8u l=0.935u
XRR04  R04   R03 VSS rppd w=8u l=0.935u
XRR05  R05   R04 VSS rppd w=8u l=0.935u
XRR06  R06   R05 VSS rppd w=8u l=0.940u
XRR07  R07   R06 VSS rppd w=8u l=0.940u
XRR08  R08   R07 VSS rppd w=8u l=0.945u
XRR09  R09   R08 VSS rppd w=8u l=0.945u
XRR10  R10   R09 VSS rppd w=8u l=0.945u
XRR11  R11   R10 VSS rppd w=8u l=0.950u
XRR12  R12   R11 VSS rppd w=8u l=0.950u
XRR13  R13   R12 VSS rppd w=8u l=0.955u
XRR14  R14   R13 VSS rppd w=8u l=0.955u
XRR15  R15   R14 VSS rppd w=8u l=0.955u
XRR16  R16   R15 VSS rppd w=8u l=0.960u
XRR17  R17   R16 VSS rppd w=8u l=0.960u
XRR18  R18   R17 VSS rppd w=8u l=0.965u
XRR19  R19   R18 VSS rppd w=8u l=0.965u
XRR20  R20   R19 VSS rppd w=8u l=0.970u
XRR21  R21   R20 VSS rppd w=8u l=0.970u
XRR22  R22   R21 VSS rppd w=8u l=0.970u
XRR23  R23   R22 VSS rppd w=8u l=0.975u
XRR24  R24   R23 VSS rppd w=8u l=0.975u
XRR25  R25   R24 VSS rppd w=8u l=0.980u
XRR26  R26   R25 VSS rppd w=8u l=0.980u
XRR27  R27   R26 VSS rppd w=8u l=0.980u
XRR28  R28   R27 VSS rppd w=8u l=0.985u
XRR29  R29   R28 VSS rppd w=8u l=0.985u
XRR30  R30   R29 VSS rppd w=8u l=0.990u
XRR31  R31   R30 VSS rppd w=8u l=0.990u

* ------------------------------------------------------------------------------
* VPTAT string, 32 taps
* ------------------------------------------------------------------------------
* Tap k sits at R16 x 1.00167^(k-16) above VSS (R16 = 72.9 kOhm), so every
* code step scales VPTAT by 0.167 %. Segment lengths include the rppd heads
* (35 Ohm at w=2u, 17.5 Ohm at w=4u).
* XRT00 is eight stripes, shorter by seven heads than an eighth of the former
* 548.903 um, for the same reason as XRR00.
XRT00A TA1   VSS VSS rppd w=2u l=68.375u
XRT00B TA2   TA1 VSS rppd w=2u l=68.375u
XRT00C TA3   TA2 VSS rppd w=2u l=68.375u
XRT00D TA4   TA3 VSS rppd w=2u l=68.375u
XRT00E TA5   TA4 VSS rppd w=2u l=68.375u
XRT00F TA6   TA5 VSS rppd w=2u l=68.375u
XRT00G TA7   TA6 VSS rppd w=2u l=68.375u
XRT00H T00   TA7 VSS rppd w=2u l=68.375u
XRT01  T01   T00 VSS rppd w=4u l=1.560u
XRT02  T02   T01 VSS rppd w=4u l=1.560u
XRT03  T03   T02 VSS rppd w=4u l=1.565u
XRT04  T04   T03 VSS rppd w=4u l=1.570u
XRT05  T05   T04 VSS rppd w=4u l=1.570u
XRT06  T06   T05 VSS rppd w=4u l=1.575u
XRT07  T07   T06 VSS rppd w=4u l=1.575u
XRT08  T08   T07 VSS rppd w=4u l=1.580u
XRT09  T09   T08 VSS rppd w=4u l=1.585u
XRT10  T10   T09 VSS rppd w=4u l=1.585u
XRT11  T11   T10 VSS rppd w=4u l=1.590u
XRT12  T12   T11 VSS rppd w=4u l=1.595u
XRT13  T13   T12 VSS rppd w=4u l=1.595u
XRT14  T14   T13 VSS rppd w=4u l=1.600u
XRT15  T15   T14 VSS rppd w=4u l=1.600u
XRT16  T16   T15 VSS rppd w=4u l=1.605u
XRT17  T17   T16 VSS rppd w=4u l=1.610u
XRT18  T18   T17 VSS rppd w=4u l=1.610u
XRT19  T19   T18 VSS rppd w=4u l=1.615u
XRT20  T20   T19 VSS rppd w=4u l=1.620u
XRT21  T21   T20 VSS rppd w=4u l=1.620u
XRT22  T22   T21 VSS rppd w=4u l=1.625u
XRT23  T23   T22 VSS rppd w=4u l=1.625u
XRT24  T24   T23 VSS rppd w=4u l=1.630u
XRT25  T25   T24 VSS rppd w=4u l=1.635u
XRT26  T26   T25 VSS rppd w=4u l=1.635u
XRT27  T27   T26 VSS rppd w=4u l=1.640u
XRT28  T28   T27 VSS rppd w=4u l=1.645u
XRT29  T29   T28 VSS rppd w=4u l=1.645u
XRT30  T30   T29 VSS rppd w=4u l=1.650u
XRT31  T31   T30 VSS rppd w=4u l=1.655u

* ------------------------------------------------------------------------------
* Level-up, VDDD to VDDA
* ------------------------------------------------------------------------------
* XNLkB takes the trim bit on its source, so no VDDD inverter is needed. The
* latch PMOS are kept weak because the NMOS gates see only 1.08 V at ss.
XNL0A  SEL0N TRIM0 VSS    VSS  sg13_hv_nmos w=2u l=0.5u
XNL0B  SEL0  VDDD  TRIM0  VSS  sg13_hv_nmos w=2u l=0.5u
XPL0A  SEL0N SEL0  VDDA   VDDA sg13_hv_pmos w=0.5u l=2u
XPL0B  SEL0  SEL0N VDDA   VDDA sg13_hv_pmos w=0.5u l=2u

XNL1A  SEL1N TRIM1 VSS    VSS  sg13_hv_nmos w=2u l=0.5u
XNL1B  SEL1  VDDD  TRIM1  VSS  sg13_hv_nmos w=2u l=0.5u
XPL1A  SEL1N SEL1  VDDA   VDDA sg13_hv_pmos w=0.5u l=2u
XPL1B  SEL1  SEL1N VDDA   VDDA sg13_hv_pmos w=0.5u l=2u

XNL2A  SEL2N TRIM2 VSS    VSS  sg13_hv_nmos w=2u l=0.5u
XNL2B  SEL2  VDDD  TRIM2  VSS  sg13_hv_nmos w=2u l=0.5u
XPL2A  SEL2N SEL2  VDDA   VDDA sg13_hv_pmos w=0.5u l=2u
XPL2B  SEL2  SEL2N VDDA   VDDA sg13_hv_pmos w=0.5u l=2u

XNL3A  SEL3N TRIM3 VSS    VSS  sg13_hv_nmos w=2u l=0.5u
XNL3B  SEL3  VDDD  TRIM3  VSS  sg13_hv_nmos w=2u l=0.5u
XPL3A  SEL3N SEL3  VDDA   VDDA sg13_hv_pmos w=0.5u l=2u
XPL3B  SEL3  SEL3N VDDA   VDDA sg13_hv_pmos w=0.5u l=2u

XNL4A  SEL4N TRIM4 VSS    VSS  sg13_hv_nmos w=2u l=0.5u
XNL4B  SEL4  VDDD  TRIM4  VSS  sg13_hv_nmos w=2u l=0.5u
XPL4A  SEL4N SEL4  VDDA   VDDA sg13_hv_pmos w=0.5u l=2u
XPL4B  SEL4  SEL4N VDDA   VDDA sg13_hv_pmos w=0.5u l=2u

* ------------------------------------------------------------------------------
* Tap tree
* ------------------------------------------------------------------------------
* NMOS pass gates are enough, because the tree carries no DC current and VPTAT
* stays below 1.1 V. Level b picks the odd child when TRIM[b] is high.
* level 0
XSW0_00 N1_00  SEL0N T00    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_01 N1_00  SEL0  T01    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_02 N1_01  SEL0N T02    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_03 N1_01  SEL0  T03    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_04 N1_02  SEL0N T04    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_05 N1_02  SEL0  T05    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_06 N1_03  SEL0N T06    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_07 N1_03  SEL0  T07    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_08 N1_04  SEL0N T08    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_09 N1_04  SEL0  T09    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_10 N1_05  SEL0N T10    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_11 N1_05  SEL0  T11    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_12 N1_06  SEL0N T12    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_13 N1_06  SEL0  T13    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_14 N1_07  SEL0N T14    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_15 N1_07  SEL0  T15    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_16 N1_08  SEL0N T16    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_17 N1_08  SEL0  T17    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_18 N1_09  SEL0N T18    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_19 N1_09  SEL0  T19    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_20 N1_10  SEL0N T20    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_21 N1_10  SEL0  T21    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_22 N1_11  SEL0N T22    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_23 N1_11  SEL0  T23    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_24 N1_12  SEL0N T24    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_25 N1_12  SEL0  T25    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_26 N1_13  SEL0N T26    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_27 N1_13  SEL0  T27    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_28 N1_14  SEL0N T28    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_29 N1_14  SEL0  T29    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_30 N1_15  SEL0N T30    VSS sg13_hv_nmos w=1u l=0.5u
XSW0_31 N1_15  SEL0  T31    VSS sg13_hv_nmos w=1u l=0.5u
* level 1
XSW1_00 N2_00  SEL1N N1_00  VSS sg13_hv_nmos w=1u l=0.5u
XSW1_01 N2_00  SEL1  N1_01  VSS sg13_hv_nmos w=1u l=0.5u
XSW1_02 N2_01  SEL1N N1_02  VSS sg13_hv_nmos w=1u l=0.5u
XSW1_03 N2_01  SEL1  N1_03  VSS sg13_hv_nmos w=1u l=0.5u
XSW1_04 N2_02  SEL1N N1_04  VSS sg13_hv_nmos w=1u l=0.5u
XSW1_05 N2_02  SEL1  N1_05  VSS sg13_hv_nmos w=1u l=0.5u
XSW1_06 N2_03  SEL1N N1_06  VSS sg13_hv_nmos w=1u l=0.5u
XSW1_07 N2_03  SEL1  N1_07  VSS sg13_hv_nmos w=1u l=0.5u
XSW1_08 N2_04  SEL1N N1_08  VSS sg13_hv_nmos w=1u l=0.5u
XSW1_09 N2_04  SEL1  N1_09  VSS sg13_hv_nmos w=1u l=0.5u
XSW1_10 N2_05  SEL1N N1_10  VSS sg13_hv_nmos w=1u l=0.5u
XSW1_11 N2_05  SEL1  N1_11  VSS sg13_hv_nmos w=1u l=0.5u
XSW1_12 N2_06  SEL1N N1_12  VSS sg13_hv_nmos w=1u l=0.5u
XSW1_13 N2_06  SEL1  N1_13  VSS sg13_hv_nmos w=1u l=0.5u
XSW1_14 N2_07  SEL1N N1_14  VSS sg13_hv_nmos w=1u l=0.5u
XSW1_15 N2_07  SEL1  N1_15  VSS sg13_hv_nmos w=1u l=0.5u
* level 2
XSW2_00 N3_00  SEL2N N2_00  VSS sg13_hv_nmos w=1u l=0.5u
XSW2_01 N3_00  SEL2  N2_01  VSS sg13_hv_nmos w=1u l=0.5u
XSW2_02 N3_01  SEL2N N2_02  VSS sg13_hv_nmos w=1u l=0.5u
XSW2_03 N3_01  SEL2  N2_03  VSS sg13_hv_nmos w=1u l=0.5u
XSW2_04 N3_02  SEL2N N2_04  VSS sg13_hv_nmos w=1u l=0.5u
XSW2_05 N3_02  SEL2  N2_05  VSS sg13_hv_nmos w=1u l=0.5u
XSW2_06 N3_03  SEL2N N2_06  VSS sg13_hv_nmos w=1u l=0.5u
XSW2_07 N3_03  SEL2  N2_07  VSS sg13_hv_nmos w=1u l=0.5u
* level 3
XSW3_00 N4_00  SEL3N N3_00  VSS sg13_hv_nmos w=1u l=0.5u
XSW3_01 N4_00  SEL3  N3_01  VSS sg13_hv_nmos w=1u l=0.5u
XSW3_02 N4_01  SEL3N N3_02  VSS sg13_hv_nmos w=1u l=0.5u
XSW3_03 N4_01  SEL3  N3_03  VSS sg13_hv_nmos w=1u l=0.5u
* level 4
XSW4_00 VPTAT  SEL4N N4_00  VSS sg13_hv_nmos w=1u l=0.5u
XSW4_01 VPTAT  SEL4  N4_01  VSS sg13_hv_nmos w=1u l=0.5u

* ------------------------------------------------------------------------------
* VREF tap tree
* ------------------------------------------------------------------------------
* Same tree and sizes as the VPTAT tree, so both inputs of the converters see the
* same source resistance.
* level 0
XSR0_00 M1_00  SEL0N R00    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_01 M1_00  SEL0  R01    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_02 M1_01  SEL0N R02    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_03 M1_01  SEL0  R03    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_04 M1_02  SEL0N R04    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_05 M1_02  SEL0  R05    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_06 M1_03  SEL0N R06    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_07 M1_03  SEL0  R07    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_08 M1_04  SEL0N R08    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_09 M1_04  SEL0  R09    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_10 M1_05  SEL0N R10    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_11 M1_05  SEL0  R11    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_12 M1_06  SEL0N R12    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_13 M1_06  SEL0  R13    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_14 M1_07  SEL0N R14    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_15 M1_07  SEL0  R15    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_16 M1_08  SEL0N R16    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_17 M1_08  SEL0  R17    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_18 M1_09  SEL0N R18    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_19 M1_09  SEL0  R19    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_20 M1_10  SEL0N R20    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_21 M1_10  SEL0  R21    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_22 M1_11  SEL0N R22    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_23 M1_11  SEL0  R23    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_24 M1_12  SEL0N R24    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_25 M1_12  SEL0  R25    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_26 M1_13  SEL0N R26    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_27 M1_13  SEL0  R27    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_28 M1_14  SEL0N R28    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_29 M1_14  SEL0  R29    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_30 M1_15  SEL0N R30    VSS sg13_hv_nmos w=1u l=0.5u
XSR0_31 M1_15  SEL0  R31    VSS sg13_hv_nmos w=1u l=0.5u
* level 1
XSR1_00 M2_00  SEL1N M1_00  VSS sg13_hv_nmos w=1u l=0.5u
XSR1_01 M2_00  SEL1  M1_01  VSS sg13_hv_nmos w=1u l=0.5u
XSR1_02 M2_01  SEL1N M1_02  VSS sg13_hv_nmos w=1u l=0.5u
XSR1_03 M2_01  SEL1  M1_03  VSS sg13_hv_nmos w=1u l=0.5u
XSR1_04 M2_02  SEL1N M1_04  VSS sg13_hv_nmos w=1u l=0.5u
XSR1_05 M2_02  SEL1  M1_05  VSS sg13_hv_nmos w=1u l=0.5u
XSR1_06 M2_03  SEL1N M1_06  VSS sg13_hv_nmos w=1u l=0.5u
XSR1_07 M2_03  SEL1  M1_07  VSS sg13_hv_nmos w=1u l=0.5u
XSR1_08 M2_04  SEL1N M1_08  VSS sg13_hv_nmos w=1u l=0.5u
XSR1_09 M2_04  SEL1  M1_09  VSS sg13_hv_nmos w=1u l=0.5u
XSR1_10 M2_05  SEL1N M1_10  VSS sg13_hv_nmos w=1u l=0.5u
XSR1_11 M2_05  SEL1  M1_11  VSS sg13_hv_nmos w=1u l=0.5u
XSR1_12 M2_06  SEL1N M1_12  VSS sg13_hv_nmos w=1u l=0.5u
XSR1_13 M2_06  SEL1  M1_13  VSS sg13_hv_nmos w=1u l=0.5u
XSR1_14 M2_07  SEL1N M1_14  VSS sg13_hv_nmos w=1u l=0.5u
XSR1_15 M2_07  SEL1  M1_15  VSS sg13_hv_nmos w=1u l=0.5u
* level 2
XSR2_00 M3_00  SEL2N M2_00  VSS sg13_hv_nmos w=1u l=0.5u
XSR2_01 M3_00  SEL2  M2_01  VSS sg13_hv_nmos w=1u l=0.5u
XSR2_02 M3_01  SEL2N M2_02  VSS sg13_hv_nmos w=1u l=0.5u
XSR2_03 M3_01  SEL2  M2_03  VSS sg13_hv_nmos w=1u l=0.5u
XSR2_04 M3_02  SEL2N M2_04  VSS sg13_hv_nmos w=1u l=0.5u
XSR2_05 M3_02  SEL2  M2_05  VSS sg13_hv_nmos w=1u l=0.5u
XSR2_06 M3_03  SEL2N M2_06  VSS sg13_hv_nmos w=1u l=0.5u
XSR2_07 M3_03  SEL2  M2_07  VSS sg13_hv_nmos w=1u l=0.5u
* level 3
XSR3_00 M4_00  SEL3N M3_00  VSS sg13_hv_nmos w=1u l=0.5u
XSR3_01 M4_00  SEL3  M3_01  VSS sg13_hv_nmos w=1u l=0.5u
XSR3_02 M4_01  SEL3N M3_02  VSS sg13_hv_nmos w=1u l=0.5u
XSR3_03 M4_01  SEL3  M3_03  VSS sg13_hv_nmos w=1u l=0.5u
* level 4
XSR4_00 VREF   SEL4N M4_00  VSS sg13_hv_nmos w=1u l=0.5u
XSR4_01 VREF   SEL4  M4_01  VSS sg13_hv_nmos w=1u l=0.5u

.ends trim
