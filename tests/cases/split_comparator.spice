* split_comparator.spice    schematic that split_extracted.spice draws
.subckt comparator VDDA VSS VBP VBPC INP OUT
XMT1  TS1  VBP  VDDA VDDA sg13_hv_pmos w=4u l=8u
XMTC1 TAIL VBPC TS1  VDDA sg13_hv_pmos w=4u l=4u
XM1   D1   INP  TAIL TAIL sg13_hv_pmos w=4u l=0.5u
XMON  OUT  D1   VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u
.ends comparator
