pantherm charge_ratio: charge current ratio of the two converters
* ==============================================================================
* charge_ratio.sp    PTAT and VREF charge copies over temperature
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
VDDA   vdda_src 0 {vdd}
RDDA   vdda_src vdda 1

* ------------------------------------------------------------------------------
* Bias, one PTAT copy as in the bandgap mirror
* ------------------------------------------------------------------------------
* Both charge copies share this bias, so its own mismatch leaves the ratio
* alone. The sink is PTAT, 2.5 uA at 27 C.
XMB    pb   vbp  vdda vdda sg13_hv_pmos w=4u l=8u
XMBC   vbp  vbpc pb   vdda sg13_hv_pmos w=4u l=4u
XRB    vbp  vbpc 0    rppd w=1u l=384u
BIB    vbpc 0    I = 2.5u*(temper + 273.15)/300.15

* ------------------------------------------------------------------------------
* Charge copies as in each converter, into the switch node
* ------------------------------------------------------------------------------
* The steering switch holds its source, the charge node, near 1.6 V.
XMCP   csp  vbp  vdda vdda sg13_hv_pmos w=8.2u l=16u
XMCCP  chp  vbpc csp  vdda sg13_hv_pmos w=8.2u l=8u
VCHP   chp  0    1.6
XMCR   csr  vbp  vdda vdda sg13_hv_pmos w=8.2u l=16u
XMCCR  chr  vbpc csr  vdda sg13_hv_pmos w=8.2u l=8u
VCHR   chr  0    1.6

.control
* ------------------------------------------------------------------------------
* Ratio at -40, 27 and 125 C, one mismatch draw
* ------------------------------------------------------------------------------
* Results live in the const plot, because every op opens a new plot.
setplot const
let ratios  = vector(4)
option temp=27
op
let ratios[0]  = i(vchp)/i(vchr)
let ratios[3] = 1e6*i(vchp)
option temp=-40
op
let ratios[1] = i(vchp)/i(vchr)
option temp=125
op
let ratios[2] = i(vchp)/i(vchr)
setplot const

* Drift from 27 C, in % of mu, which the trim at 27 C leaves in place
let current_ua     = ratios[3]
let error_mid_pct  = 100*(ratios[0] - 1)
let drift_cold_pct = 100*(ratios[1]/ratios[0] - 1)
let drift_hot_pct  = 100*(ratios[2]/ratios[0] - 1)
echo "current_ua = $&current_ua"
echo "error_mid_pct = $&error_mid_pct"
echo "drift_cold_pct = $&drift_cold_pct"
echo "drift_hot_pct = $&drift_hot_pct"
.endc

.end
