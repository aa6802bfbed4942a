* split_extracted.spice    flat netlist for the comparator search
.subckt ramp_pair VDDA VSS VBP VBPC INP INN CMP
X0 net_1_01 VBP VDDA VDDA sg13_hv_pmos w=4u l=8u pre_layout=0
X1 xconvp_xcmp_tail VBPC net_1_01 VDDA sg13_hv_pmos w=4u l=4u pre_layout=0
X2 xconvp_xcmp_d1 INP xconvp_xcmp_tail xconvp_xcmp_tail sg13_hv_pmos w=2u l=0.5u pre_layout=0
X3 xconvp_xcmp_d1 INP xconvp_xcmp_tail xconvp_xcmp_tail sg13_hv_pmos w=2u l=0.5u pre_layout=0
X4 xconvp_xcmp_tail xconvp_xcmp_tail xconvp_xcmp_tail xconvp_xcmp_tail sg13_hv_pmos w=2u l=0.5u pre_layout=0
X5 CMP xconvp_xcmp_d1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u pre_layout=0
X6 xconvp_sel0 CMP VSS VSS sg13_hv_nmos w=0.5u l=0.45u pre_layout=0
X7 net_2_02 VBP VDDA VDDA sg13_hv_pmos w=4u l=8u pre_layout=0
X8 xconvp_charge VBPC net_2_02 VDDA sg13_hv_pmos w=4u l=4u pre_layout=0
X9 xconvp_rampa VSS cap_cmim w=31.6u l=31.6u
Cw0 CMP VSS 1f
.ends ramp_pair
