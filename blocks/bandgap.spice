* ==============================================================================
* bandgap.spice    self-biased PTAT core with start-up
* ==============================================================================

.subckt bandgap VDDA VDDD VSS PD VBP VBPC E3

* ------------------------------------------------------------------------------
* PMOS mirror and cascodes
* ------------------------------------------------------------------------------
* MP1 is eight times MP2, so Q1 runs at eight times the current of Q2 and
* dVBE doubles to VT ln(64), which halves every offset against it. MP2 and
* MPC2 are the 4u/8u and 4u/4u copy pair at twice the width and length, to
* halve their offset. RB drops about 0.25 V and so sets the VSD of MP1, MP2
* and every copy on VBP and VBPC (low-voltage cascode).
XMP1  P1   VBP  VDDA VDDA sg13_hv_pmos w=64u l=16u ng=8
XMP2  P2   VBP  VDDA VDDA sg13_hv_pmos w=8u l=16u
XMPC1 VBNC VBPC P1   VDDA sg13_hv_pmos w=64u l=8u ng=8
XMPC2 VBP  VBPC P2   VDDA sg13_hv_pmos w=8u l=8u
XRB   VBP  VBPC VSS  rppd w=1u l=384u

* ------------------------------------------------------------------------------
* NMOS pair and cascodes
* ------------------------------------------------------------------------------
* MN1 and MN2 hold VBE1 on the top of R1, so R1 carries dVBE (108 mV). Its
* length sets 2.5 uA at 27 C in each 4u/8u copy, which runs about 2% above
* the longer MP2. MN1 is eight times MN2 to run at the same VGS. Their offset
* adds straight to dVBE, hence the large gate area. RN drops about 0.25 V at
* branch 1's 20 uA for the NMOS cascodes.
XRN   VBNC VBN  VSS  rppd w=1u l=48u
XMNC1 VBN  VBNC N1   VSS  sg13_hv_nmos w=64u l=4u ng=8
XMNC2 VBPC VBNC N2   VSS  sg13_hv_nmos w=8u l=4u
XMN1  N1   VBN  VBE1 VSS  sg13_hv_nmos w=320u l=20u ng=8
XMN2  N2   VBN  X2   VSS  sg13_hv_nmos w=40u l=20u
XR1   X2   VBE2 VSS  rppd w=2u l=348.5u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* With the core off the keeper stack holds SU low. XMSI then pushes current
* into VBN, and XMSP pulls VBPC down, which drags VBP after it through RB. Once
* the core runs the sense device lifts SU to VDDA, both injectors are off and
* the keeper carries about 0.25 uA.
* VBP is the slow node of the core (about 8 pF of gate on a diode of about
* 6 uS, slowed by the positive loop to a settling constant of about 3 us), so
* the core must be close to its final current when the injectors let go.
* XMSS is a quarter copy, so SU rises only at about a quarter of the final
* current at ff, 3.0 V and 125 C, and XMSS still holds SU against the keeper
* with 40% margin at ss, 3.6 V and -40 C. After the hand-over VBPC takes its
* charge back through RB, which carries VBP further. The injector sizes
* balance the overshoot that this gives in the cold against the early
* hand-over in the heat. XPSK opens the keeper in power-down, and the stack,
* whose gates stay at VDDA, then holds its own nodes at VSS.
XMSS  SU   VBP  VDDA VDDA sg13_hv_pmos w=1u l=8u
XPSK  KT   PDH  SU   VDDA sg13_hv_pmos w=1u l=0.45u
XMSK1 KT   VDDA K1   VSS  sg13_hv_nmos w=0.3u l=50u
XMSK2 K1   VDDA K2   VSS  sg13_hv_nmos w=0.3u l=50u
XMSK3 K2   VDDA K3   VSS  sg13_hv_nmos w=0.3u l=50u
XMSK4 K3   VDDA K4   VSS  sg13_hv_nmos w=0.3u l=50u
XMSK5 K4   VDDA K5   VSS  sg13_hv_nmos w=0.3u l=50u
XMSK6 K5   VDDA K6   VSS  sg13_hv_nmos w=0.3u l=50u
XMSK7 K6   VDDA K7   VSS  sg13_hv_nmos w=0.3u l=50u
XMSK8 K7   VDDA VSS  VSS  sg13_hv_nmos w=0.3u l=50u
XMSI  VBN  SU   VDDA VDDA sg13_hv_pmos w=2u l=1u
XMSN  SUN  SU   VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
XMSM  SUN  SU   VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSP  VBPC SUN  VSS  VSS  sg13_hv_nmos w=0.5u l=4u

* ------------------------------------------------------------------------------
* Power-down level-up, VDDD to VDDA
* ------------------------------------------------------------------------------
* The same latch as the run level-up of ramp_pair. PDH is high in power-down,
* PDHB low.
XNDA  PDLB PD   VSS  VSS  sg13_hv_nmos w=2u   l=0.5u
XNDB  PDL  VDDD PD   VSS  sg13_hv_nmos w=2u   l=0.5u
XPDA  PDLB PDL  VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XPDB  PDL  PDLB VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XNDH  PDH  PDLB VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
XPDH  PDH  PDLB VDDA VDDA sg13_hv_pmos w=1u   l=0.45u
XNDL  PDHB PDH  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
XPDL  PDHB PDH  VDDA VDDA sg13_hv_pmos w=1u   l=0.45u

* ------------------------------------------------------------------------------
* Power-down switches
* ------------------------------------------------------------------------------
* VBP and VBPC at VDDA turn off every PTAT copy of the three blocks, VBN and
* VBNC at VSS the NMOS pair, and SU at VDDA both injectors. The zero-current
* state that they leave is the one that the start-up branch lifts after a
* supply ramp. Each switch is 1u/1u and leaks about 25 pA at ff and 125 C,
* under 1e-5 of the current in the node that it joins.
XPVBP VBP  PDHB VDDA VDDA sg13_hv_pmos w=1u l=1u
XPVBC VBPC PDHB VDDA VDDA sg13_hv_pmos w=1u l=1u
XPVSU SU   PDHB VDDA VDDA sg13_hv_pmos w=1u l=1u
XNVBN VBN  PDH  VSS  VSS  sg13_hv_nmos w=1u l=1u
XNVBC VBNC PDH  VSS  VSS  sg13_hv_nmos w=1u l=1u

* ------------------------------------------------------------------------------
* Q1 (16) and Q2 (128), common centroid, 12 x 12
* ------------------------------------------------------------------------------
* Separate unit instances, because every npn13G2 instance draws its own area
* mismatch and m= copies would share one draw. Self-heating is off: a unit
* dissipates under 1 uW, and the thermal node stalls the solver at zero
* current and in the cold.
* row 0
XQ2_001 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_002 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_003 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_004 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_005 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_006 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_007 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_008 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_009 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_010 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_011 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_012 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
* row 1
XQ2_013 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_014 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_015 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_016 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_017 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_018 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_019 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_020 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_021 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_022 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_023 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_024 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
* row 2
XQ2_025 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_026 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ1_01  VBE1 VBE1 VSS VSS npn13G2 Nx=1 selft=0
XQ2_027 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_028 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ1_02  VBE1 VBE1 VSS VSS npn13G2 Nx=1 selft=0
XQ1_03  VBE1 VBE1 VSS VSS npn13G2 Nx=1 selft=0
XQ2_029 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_030 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ1_04  VBE1 VBE1 VSS VSS npn13G2 Nx=1 selft=0
XQ2_031 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_032 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
* row 3
XQ2_033 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_034 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_035 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_036 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_037 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_038 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_039 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_040 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_041 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_042 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_043 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_044 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
* row 4
XQ2_045 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_046 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_047 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_048 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_049 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_050 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_051 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_052 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_053 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_054 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_055 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_056 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
* row 5
XQ2_057 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_058 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ1_05  VBE1 VBE1 VSS VSS npn13G2 Nx=1 selft=0
XQ2_059 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_060 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ1_06  VBE1 VBE1 VSS VSS npn13G2 Nx=1 selft=0
XQ1_07  VBE1 VBE1 VSS VSS npn13G2 Nx=1 selft=0
XQ2_061 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_062 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ1_08  VBE1 VBE1 VSS VSS npn13G2 Nx=1 selft=0
XQ2_063 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_064 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
* row 6
XQ2_065 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_066 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ1_09  VBE1 VBE1 VSS VSS npn13G2 Nx=1 selft=0
XQ2_067 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_068 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ1_10  VBE1 VBE1 VSS VSS npn13G2 Nx=1 selft=0
XQ1_11  VBE1 VBE1 VSS VSS npn13G2 Nx=1 selft=0
XQ2_069 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_070 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ1_12  VBE1 VBE1 VSS VSS npn13G2 Nx=1 selft=0
XQ2_071 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_072 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
* row 7
XQ2_073 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_074 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_075 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_076 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_077 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_078 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_079 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_080 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_081 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_082 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_083 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_084 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
* row 8
XQ2_085 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_086 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_087 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_088 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_089 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_090 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_091 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_092 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_093 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_094 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_095 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_096 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
* row 9
XQ2_097 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_098 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ1_13  VBE1 VBE1 VSS VSS npn13G2 Nx=1 selft=0
XQ2_099 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_100 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ1_14  VBE1 VBE1 VSS VSS npn13G2 Nx=1 selft=0
XQ1_15  VBE1 VBE1 VSS VSS npn13G2 Nx=1 selft=0
XQ2_101 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_102 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ1_16  VBE1 VBE1 VSS VSS npn13G2 Nx=1 selft=0
XQ2_103 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_104 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
* row 10
XQ2_105 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_106 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_107 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_108 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_109 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_110 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_111 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_112 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_113 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_114 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_115 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_116 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
* row 11
XQ2_117 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_118 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_119 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_120 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_121 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_122 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_123 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_124 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_125 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_126 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_127 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_128 VBE2 VBE2 VSS VSS npn13G2 Nx=1 selft=0

* ------------------------------------------------------------------------------
* Q3 (16), 4 x 4
* ------------------------------------------------------------------------------
* Diode-connected, fed by the VREF string, so E3 is its collector and base.
* row 0
XQ3_01  E3   E3   VSS VSS npn13G2 Nx=1 selft=0
XQ3_02  E3   E3   VSS VSS npn13G2 Nx=1 selft=0
XQ3_03  E3   E3   VSS VSS npn13G2 Nx=1 selft=0
XQ3_04  E3   E3   VSS VSS npn13G2 Nx=1 selft=0
* row 1
XQ3_05  E3   E3   VSS VSS npn13G2 Nx=1 selft=0
XQ3_06  E3   E3   VSS VSS npn13G2 Nx=1 selft=0
XQ3_07  E3   E3   VSS VSS npn13G2 Nx=1 selft=0
XQ3_08  E3   E3   VSS VSS npn13G2 Nx=1 selft=0
* row 2
XQ3_09  E3   E3   VSS VSS npn13G2 Nx=1 selft=0
XQ3_10  E3   E3   VSS VSS npn13G2 Nx=1 selft=0
XQ3_11  E3   E3   VSS VSS npn13G2 Nx=1 selft=0
XQ3_12  E3   E3   VSS VSS npn13G2 Nx=1 selft=0
* row 3
XQ3_13  E3   E3   VSS VSS npn13G2 Nx=1 selft=0
XQ3_14  E3   E3   VSS VSS npn13G2 Nx=1 selft=0
XQ3_15  E3   E3   VSS VSS npn13G2 Nx=1 selft=0
XQ3_16  E3   E3   VSS VSS npn13G2 Nx=1 selft=0

.ends bandgap
