* bandgap, extracted by Magic
.subckt bandgap VDDA VDDD VSS PD VBP VBPC E3
X0 su VBP VDDA VDDA sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=8u pre_layout=0
X11 vbnc net_188 VSS rppd l=24u w=1u b=0
X87 vbe1 vbe1 VSS VSS npn13g2 nx=1
X88 vbe2 vbe2 VSS VSS npn13g2 nx=1
X89 VSS VSS VSS VSS npn13g2
+ nx=1
X90 E3 E3 VSS VSS npn13G2 nx=1 selft=1
C0 vbe1 VSS 1.2e-15
.ends bandgap
