pantherm noise_comparator: comparator noise at its trip point
* ==============================================================================
* noise_comparator.sp    ramp comparator noise at the trip point
* ==============================================================================

.include $ROOT/blocks/comparator.spice
.include $ROOT/blocks/phase_driver.spice

* .noise does not run under KLU
.option sparse

* ------------------------------------------------------------------------------
* Supply and bias, one PTAT copy as in the bandgap mirror
* ------------------------------------------------------------------------------
VDDA   vdda_src 0 {vdd} ac 1
RDDA   vdda_src vdda 1

XMB    pb   vbp  vdda vdda sg13_hv_pmos w=4u l=8u
XMBC   vbp  vbpc pb   vdda sg13_hv_pmos w=4u l=4u
XRB    vbp  vbpc 0    rppd w=1u l=384u
BIB    vbpc 0    I = 2.5u*(temper + 273.15)/300.15
CBP    vbp  0    30f
CBPC   vbpc 0    30f

* ------------------------------------------------------------------------------
* Input levels
* ------------------------------------------------------------------------------
* VPTAT at code 16 follows 0.730 V at 27 C in proportion to absolute
* temperature. VREF stays at 1.05 V.
BCMP   cm_ptat 0 V = 0.730*(temper + 273.15)/300.15
VCMR   cm_ref  0 1.05

* ------------------------------------------------------------------------------
* Trip-point hold
* ------------------------------------------------------------------------------
* Each + input is the common mode plus the output error, low-passed with a
* time constant of 1e9 s. The loop sets the output to VDDA/2 at DC and is
* open at every frequency of the analysis. VDIFFP and VDIFFR are the inputs
* to which the noise is referred.
BERRP  errp 0 V = 0.5*v(vdda) - v(outp)
RFP    errp holdp 1G
CFP    holdp 0 1
BINP   basep 0 V = v(cm_ptat) + v(holdp)
VDIFFP inp_ptat basep dc 0 ac 1

BERRR  errr 0 V = 0.5*v(vdda) - v(outr)
RFR    errr holdr 1G
CFR    holdr 0 1
BINR   baser 0 V = v(cm_ref) + v(holdr)
VDIFFR inp_ref baser dc 0 ac 1

* ------------------------------------------------------------------------------
* Comparators, each loaded by the first gates of its phase driver
* ------------------------------------------------------------------------------
XCMPP  vdda 0 vbp vbpc inp_ptat cm_ptat outp vdda comparator
XCMPR  vdda 0 vbp vbpc inp_ref  cm_ref  outr vdda comparator
CWP    outp 0 2f
CWR    outr 0 2f
XNANDP phbp outp vdda vdda 0 phase_nand2
XINVP  php  phbp vdda 0 phase_inv
XNANDR phbr outr vdda vdda 0 phase_nand2
XINVR  phr  phbr vdda 0 phase_inv

.control
op
let outp_v = v(outp)
let outr_v = v(outr)
let cm_ptat_v = v(cm_ptat)
echo "outp_v = $&outp_v"
echo "outr_v = $&outr_v"
echo "cm_ptat_v = $&cm_ptat_v"

* Both spectra go to ascii raw files in the run folder for the record step.
set filetype=ascii
noise v(outp) vdiffp dec 10 1 100G 1
setplot noise1
write noise_comparator_ptat.raw
setplot noise2
let out_ptat_uv = onoise_total*1e6
echo "out_ptat_uv = $&out_ptat_uv"
noise v(outr) vdiffr dec 10 1 100G 1
setplot noise3
write noise_comparator_ref.raw
setplot noise4
let out_ref_uv = onoise_total*1e6
echo "out_ref_uv = $&out_ref_uv"
.endc

.end
