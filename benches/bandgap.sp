pantherm bandgap: operating point of the PTAT core alone
* ==============================================================================
* bandgap.sp    operating point of the bandgap with trim's copies
* ==============================================================================
* The eight PTAT copies of trim load VBP and VBPC as in the macro. Four feed
* the VREF string at code 16 (one stripe of the same length) into E3, and four
* the VPTAT string into VSS. Each group of copies has a supply of its own, so
* its current is read without a device in the signal path.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDDA   vdda_src 0 {vdd}
RDDA   vdda_src vdda 1
VDDD   vddd_src 0 {vddd}
RDDD   vddd_src vddd 1
VREFS  vrefs_src 0 {vdd}
RREFS  vrefs_src vdda_ref 1
VPTS   vpts_src 0 {vdd}
RPTS   vpts_src vdda_pt 1

* ------------------------------------------------------------------------------
* Power-down low
* ------------------------------------------------------------------------------
VPD    pd_src 0 0
RPD    pd_src pd 1k
CPD    pd 0 5f

* ------------------------------------------------------------------------------
* Bandgap
* ------------------------------------------------------------------------------
XDUT   vdda vddd 0 pd vbp vbpc e3 bandgap

* ------------------------------------------------------------------------------
* PTAT copies and strings, as in trim
* ------------------------------------------------------------------------------
XMR1   rs1  vbp  vdda_ref vdda_ref sg13_hv_pmos w=4u l=8u
XMRC1  vref vbpc rs1      vdda_ref sg13_hv_pmos w=4u l=4u
XMR2   rs2  vbp  vdda_ref vdda_ref sg13_hv_pmos w=4u l=8u
XMRC2  vref vbpc rs2      vdda_ref sg13_hv_pmos w=4u l=4u
XMR3   rs3  vbp  vdda_ref vdda_ref sg13_hv_pmos w=4u l=8u
XMRC3  vref vbpc rs3      vdda_ref sg13_hv_pmos w=4u l=4u
XMR4   rs4  vbp  vdda_ref vdda_ref sg13_hv_pmos w=4u l=8u
XMRC4  vref vbpc rs4      vdda_ref sg13_hv_pmos w=4u l=4u
XRREF  vref e3   0        rppd w=2u l=308u

XMT1   ts1   vbp  vdda_pt vdda_pt sg13_hv_pmos w=4u l=8u
XMTC1  vptat vbpc ts1     vdda_pt sg13_hv_pmos w=4u l=4u
XMT2   ts2   vbp  vdda_pt vdda_pt sg13_hv_pmos w=4u l=8u
XMTC2  vptat vbpc ts2     vdda_pt sg13_hv_pmos w=4u l=4u
XMT3   ts3   vbp  vdda_pt vdda_pt sg13_hv_pmos w=4u l=8u
XMTC3  vptat vbpc ts3     vdda_pt sg13_hv_pmos w=4u l=4u
XMT4   ts4   vbp  vdda_pt vdda_pt sg13_hv_pmos w=4u l=8u
XMTC4  vptat vbpc ts4     vdda_pt sg13_hv_pmos w=4u l=4u
XRPT   vptat 0    0       rppd w=2u l=573.8u

* ------------------------------------------------------------------------------
* Thermal voltage, read by the control block only
* ------------------------------------------------------------------------------
BVT    vt 0 V = 8.617333e-5 * (temper + 273.15)
RVT    vt 0 1meg

.control
op

* ------------------------------------------------------------------------------
* Copy current, dVBE over VT and the string voltages
* ------------------------------------------------------------------------------
* dVBE over VT is 4.21 to 4.33 at the three corners against ln 64 = 4.16 of
* the ratios alone, so it is printed and not judged. The copy current is
* referred to 27 C by the absolute temperature.
let copy_ua  = -i(VPTS) / 4 * 1e6
let copy27   = copy_ua * 300.15 * 8.617333e-5 / v(vt)
let dvbe_vt  = (v(xdut.vbe1) - v(xdut.vbe2)) / v(vt)
let vref_v   = v(vref)
let vptat_v  = v(vptat)
let ref_ua   = -i(VREFS) / 4 * 1e6
echo "copy_ua = $&copy_ua"
echo "copy27_ua = $&copy27"
echo "ref_copy_ua = $&ref_ua"
echo "dvbe_vt = $&dvbe_vt"
echo "vref_v = $&vref_v"
echo "vptat_v = $&vptat_v"
.endc

.end
