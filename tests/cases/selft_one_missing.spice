* bandgap, one unit left with self-heating
.subckt bandgap VDDA VDDD VSS PD VBP VBPC E3
X87 vbe1 vbe1 VSS VSS npn13g2 nx=1 selft=0
X88 vbe2 vbe2 VSS VSS npn13g2 nx=1
X89 VSS VSS VSS VSS npn13g2 nx=1 selft=0
X90 E3 E3 VSS VSS npn13G2 nx=1 selft=0
.ends bandgap
