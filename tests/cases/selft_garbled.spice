* bandgap, cut short
.subckt bandgap VDDA VDDD VSS PD VBP VBPC E3
X87 vbe1 vbe1 VSS VSS npn13g2 nx=1 selft=0
X88 vbe2 vbe2 VSS VSS npn13g2 nx=1 selft=0
X89 VSS VSS VSS
