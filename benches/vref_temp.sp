pantherm vref_temp: VREF and VPTAT from -40 to 125 C at code 16
* ==============================================================================
* vref_temp.sp    VREF and VPTAT against temperature, data file
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and trim pins
* ------------------------------------------------------------------------------
VDDA  vdda_src 0 {vdd}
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
* Bandgap and trim, loaded as in the converters
* ------------------------------------------------------------------------------
XBG   vdda vddd 0 0 vbp vbpc e3 bandgap
XTRIM vdda vddd 0 vbp vbpc e3 vref vptat t4 t3 t2 t1 t0 trim
XCREF vref  0 cap_cmim w=58u l=58u
XCPT  vptat 0 cap_cmim w=58u l=58u
CGREF vref  0 5f
CGPT  vptat 0 5f

.control
dc temp -40 125 1
let vref  = v(vref)
let vptat = v(vptat)
let idda  = -i(vdda)*1e6

* The data file goes to the run folder, where the record target collects it.
set wr_singlescale
set wr_vecnames
wrdata vref_temp.dat vref vptat idda

let vmax  = maximum(vref)
let vmin  = minimum(vref)
let vmean = mean(vref)
let tc    = (vmax - vmin) / (vmean * 165) * 1e6
let points = length(vref)
echo "points = $&points"
echo "tc_ppm = $&tc"
echo "vref_min_v = $&vmin"
echo "vref_max_v = $&vmax"
.endc

.end
