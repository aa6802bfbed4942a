pantherm noise_charge: charge current and input voltage noise
* ==============================================================================
* noise_charge.sp    charge copies and VIN noise, core behind them
* ==============================================================================

* .noise does not run under KLU
.option sparse

* ------------------------------------------------------------------------------
* Supplies and trim pins, code 16
* ------------------------------------------------------------------------------
VDDA  vdda_src 0 {vdd} ac 1
RDDA  vdda_src vdda 1
VDDD  vddd_src 0 {vddd}
RDDD  vddd_src vddd 1

VT4   t4_src 0 {vddd}
VT3   t3_src 0 0
VT2   t2_src 0 0
VT1   t1_src 0 0
VT0   t0_src 0 0
RT4   t4_src t4 1k
RT3   t3_src t3 1k
RT2   t2_src t2 1k
RT1   t1_src t1 1k
RT0   t0_src t0 1k

* ------------------------------------------------------------------------------
* Bandgap and trim, with the decoupling of ramp_pair
* ------------------------------------------------------------------------------
XBG   vdda vddd 0 0 vbp vbpc e3 bandgap
XTRIM vdda vddd 0 vbp vbpc e3 vref vptat t4 t3 t2 t1 t0 trim
XCREF vref  0 cap_cmim w=58u l=58u
XCPT  vptat 0 cap_cmim w=58u l=58u
CGREF vref  0 5f
CGPT  vptat 0 5f
XDBP  vdda  vbp  vdda vdda sg13_hv_pmos w=10u l=10u
XDBC  vdda  vbpc vdda vdda sg13_hv_pmos w=10u l=10u

* ------------------------------------------------------------------------------
* Charge copies of both converters
* ------------------------------------------------------------------------------
* The steering switch holds each drain near 1.6 V while its ramp charges.
XMCP   csp  vbp  vdda vdda sg13_hv_pmos w=8.2u l=16u
XMCCP  chp  vbpc csp  vdda sg13_hv_pmos w=8.2u l=8u
VCHP   chp  0    1.6
XMCR   csr  vbp  vdda vdda sg13_hv_pmos w=8.2u l=16u
XMCCR  chr  vbpc csr  vdda sg13_hv_pmos w=8.2u l=8u
VCHR   chr  0    1.6

* ------------------------------------------------------------------------------
* Noiseless probes
* ------------------------------------------------------------------------------
* iptat is the PTAT charge current in A (1 V per A). The period ratio holds
* IREF/IPTAT and VPTAT/VREF, so current_ratio and voltage_ratio carry the
* relative noise of mu from each cause, with the core's common part
* cancelled where it cancels.
HPT   iptat 0 VCHP 1
BRI   current_ratio 0 V = i(VCHR)/i(VCHP)
BRV   voltage_ratio 0 V = v(vptat)/v(vref)

.control
op
let charge_ua = i(vchp)*1e6
let vptat_v = v(vptat)
let vref_v = v(vref)
echo "charge_ua = $&charge_ua"
echo "vptat_v = $&vptat_v"
echo "vref_v = $&vref_v"

set filetype=ascii
noise v(iptat) vdda dec 10 1 100G 1
setplot noise1
write noise_charge_current.raw
noise v(current_ratio) vdda dec 10 1 100G 1
setplot noise3
write noise_charge_ratio.raw
noise v(voltage_ratio) vdda dec 10 1 100G 1
setplot noise5
write noise_voltage_ratio.raw
.endc

.end
