* ==============================================================================
* comparator.spice    two-stage ramp comparator, push-pull output
* ==============================================================================

.subckt comparator VDDA VSS VBP VBPC INP INN OUT EN

* ------------------------------------------------------------------------------
* Tail, seven PTAT copies (17.5 uA)
* ------------------------------------------------------------------------------
* A PTAT tail holds gm/C of the weak-inversion pair nearly constant over
* temperature, so the delay tracks the ramp slope instead of drifting. Seven
* copies bring the delay back under 5 ns at ss and -40 C with the weaker
* cross-coupling below.
XMT1  TS1  VBP  VDDA VDDA sg13_hv_pmos w=4u l=8u
XMTC1 TAIL VBPC TS1  VDDA sg13_hv_pmos w=4u l=4u
XMT2  TS2  VBP  VDDA VDDA sg13_hv_pmos w=4u l=8u
XMTC2 TAIL VBPC TS2  VDDA sg13_hv_pmos w=4u l=4u
XMT3  TS3  VBP  VDDA VDDA sg13_hv_pmos w=4u l=8u
XMTC3 TAIL VBPC TS3  VDDA sg13_hv_pmos w=4u l=4u
XMT4  TS4  VBP  VDDA VDDA sg13_hv_pmos w=4u l=8u
XMTC4 TAIL VBPC TS4  VDDA sg13_hv_pmos w=4u l=4u
XMT5  TS5  VBP  VDDA VDDA sg13_hv_pmos w=4u l=8u
XMTC5 TAIL VBPC TS5  VDDA sg13_hv_pmos w=4u l=4u
XMT6  TS6  VBP  VDDA VDDA sg13_hv_pmos w=4u l=8u
XMTC6 TAIL VBPC TS6  VDDA sg13_hv_pmos w=4u l=4u
XMT7  TS7  VBP  VDDA VDDA sg13_hv_pmos w=4u l=8u
XMTC7 TAIL VBPC TS7  VDDA sg13_hv_pmos w=4u l=4u

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* PMOS pair for the 0.55 V low end of the input range. The diode loads are
* cross-coupled at 0.6, which lifts the gain but keeps unity loop gain, and
* with it a latch and hysteresis, more than 4 sigma of load mismatch away.
* Hysteresis would lengthen both half-periods alike, and the input swap cannot
* cancel it as it cancels the offset. The loads have four times the area of
* minimum devices to hold their threshold sigma near 9 mV.
XM1   D1   INP  TAIL TAIL sg13_hv_pmos w=4u    l=0.5u
XM2   D2   INN  TAIL TAIL sg13_hv_pmos w=4u    l=0.5u

* Each load is a series pair of half-length devices at full width (0.66u and
* 0.4u by 2 x 0.45u), so the layout places all four loads in one common
* centroid without narrowing a device. Width halves of 0.2u would shift the
* threshold (narrow-width effect) and pass 13% more current than 0.4u. The two
* pairs have the same structure, so the cross-coupling stays at 0.6.
XM3A  D1   D1   N3   VSS  sg13_hv_nmos w=0.66u l=0.45u
XM3B  N3   D1   VSS  VSS  sg13_hv_nmos w=0.66u l=0.45u
XM4A  D2   D2   N4   VSS  sg13_hv_nmos w=0.66u l=0.45u
XM4B  N4   D2   VSS  VSS  sg13_hv_nmos w=0.66u l=0.45u
XM3XA D1   D2   N3X  VSS  sg13_hv_nmos w=0.4u  l=0.45u
XM3XB N3X  D2   VSS  VSS  sg13_hv_nmos w=0.4u  l=0.45u
XM4XA D2   D1   N4X  VSS  sg13_hv_nmos w=0.4u  l=0.45u
XM4XB N4X  D1   VSS  VSS  sg13_hv_nmos w=0.4u  l=0.45u

* ------------------------------------------------------------------------------
* Push-pull second stage
* ------------------------------------------------------------------------------
* Minimum devices keep the high-impedance node O2 small, because its swing
* sets most of the delay.
XM5   P1   D1   VSS  VSS  sg13_hv_nmos w=0.33u l=0.45u
XM6   O2   D2   VSS  VSS  sg13_hv_nmos w=0.5u  l=0.45u
XM7   P1   P1   VDDA VDDA sg13_hv_pmos w=0.3u  l=0.45u
XM8   O2   P1   VDDA VDDA sg13_hv_pmos w=0.45u l=0.45u

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------
XMON  OUT  O2   VSS  VSS  sg13_hv_nmos w=0.3u  l=0.45u
XMOP  OUT  O2   VDDA VDDA sg13_hv_pmos w=0.6u  l=0.45u

* ------------------------------------------------------------------------------
* Power-down hold
* ------------------------------------------------------------------------------
* With the tail off, only the leakage of XM6 and XM8 sets O2, which can drift
* to mid-rail and draw crossbar current in the output inverter. XMPD holds O2
* at VDDA while EN (RUNH) is low, so OUT stays low as in idle. EN is low
* whenever pd is high, and in idle with the bias on O2 is already high (ramp at
* ground on INP), so XMPD never fights the second stage. OUT is not forced,
* because that would fight the output inverter. Minimum size keeps O2 light.
XMPD  O2   EN   VDDA VDDA sg13_hv_pmos w=0.3u  l=0.45u

.ends comparator
