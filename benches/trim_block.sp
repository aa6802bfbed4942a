pantherm trim_block: VPTAT at every trim code, trim alone
* ==============================================================================
* trim_block.sp    trim block tap sweep over the 32 codes
* ==============================================================================
* The bias comes from one PTAT copy pair as in the ramp_pair bench, and E3 from
* a diode-connected array of 16 npn13G2 units like Q3 of the bandgap. Every
* code is one operating point, so a code whose tap is crossed in the tree shows
* as a step out of order.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDDA   vdda_src 0 {vdd}
RDDA   vdda_src vdda 1
VDDD   vddd_src 0 {vddd}
RDDD   vddd_src vddd 1

* ------------------------------------------------------------------------------
* Bias: one PTAT copy and its cascode, 2.5 uA at 27 C
* ------------------------------------------------------------------------------
* The current source stands for the bandgap core, which is not part of this
* block. The rppd drop sets VBPC below VBP as in the bandgap.
XBP    bias_s   vbp    vdda   vdda sg13_hv_pmos w=4u l=8u
XBPC   vbp      vbpc   bias_s vdda sg13_hv_pmos w=4u l=4u
XRB    vbp      vbpc   0      rppd w=1u l=384u
BBIAS  vbpc     0      I = 2.5u * (temper + 273.15) / 300.15

* ------------------------------------------------------------------------------
* Diode under the VREF string, 16 units
* ------------------------------------------------------------------------------
XQ3_01 e3 e3 0 0 npn13G2 Nx=1 selft=0
XQ3_02 e3 e3 0 0 npn13G2 Nx=1 selft=0
XQ3_03 e3 e3 0 0 npn13G2 Nx=1 selft=0
XQ3_04 e3 e3 0 0 npn13G2 Nx=1 selft=0
XQ3_05 e3 e3 0 0 npn13G2 Nx=1 selft=0
XQ3_06 e3 e3 0 0 npn13G2 Nx=1 selft=0
XQ3_07 e3 e3 0 0 npn13G2 Nx=1 selft=0
XQ3_08 e3 e3 0 0 npn13G2 Nx=1 selft=0
XQ3_09 e3 e3 0 0 npn13G2 Nx=1 selft=0
XQ3_10 e3 e3 0 0 npn13G2 Nx=1 selft=0
XQ3_11 e3 e3 0 0 npn13G2 Nx=1 selft=0
XQ3_12 e3 e3 0 0 npn13G2 Nx=1 selft=0
XQ3_13 e3 e3 0 0 npn13G2 Nx=1 selft=0
XQ3_14 e3 e3 0 0 npn13G2 Nx=1 selft=0
XQ3_15 e3 e3 0 0 npn13G2 Nx=1 selft=0
XQ3_16 e3 e3 0 0 npn13G2 Nx=1 selft=0

* ------------------------------------------------------------------------------
* Trim pins
* ------------------------------------------------------------------------------
VT4   t4_src 0 0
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
* Block and converter input loads
* ------------------------------------------------------------------------------
* Each output carries the input decoupling of its converter (about 5 pF of
* MIM) and draws no DC current.
XDUT   vdda vddd 0 vbp vbpc e3 vref vptat t4 t3 t2 t1 t0 trim
CPTAT  vptat 0 5p
CREF   vref  0 5p

.control
op
let logic = v(vddd)
set high = "$&logic"

* Results live in the const plot, because every op opens a new plot.
setplot const
let ptat_at = vector(32)
let ref_at  = vector(32)
let code    = 0

* Codes in ascending order, TRIM4 outermost
foreach b4 0 1
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          let v4 = $b4 * $high
          let v3 = $b3 * $high
          let v2 = $b2 * $high
          let v1 = $b1 * $high
          let v0 = $b0 * $high
          alter VT4 dc = $&v4
          alter VT3 dc = $&v3
          alter VT2 dc = $&v2
          alter VT1 dc = $&v1
          alter VT0 dc = $&v0
          op
          let ptat_at[$&const.code] = v(vptat)
          let ref_at[$&const.code]  = v(vref)
          let const.code = const.code + 1
        end
      end
    end
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
setplot const
let step    = (ptat_at[1,31] / ptat_at[0,30] - 1) * 100
let minstep = minimum(step)
let maxstep = maximum(step)
let rstep   = (ref_at[1,31] / ref_at[0,30] - 1) * 100
let minref  = minimum(rstep)
let maxref  = maximum(rstep)
let vp0     = ptat_at[0]
let vp16    = ptat_at[16]
let vp31    = ptat_at[31]
let vr0     = ref_at[0]
let vr16    = ref_at[16]
let vr31    = ref_at[31]
echo "codes = $&code"
echo "min_step_pct = $&minstep"
echo "max_step_pct = $&maxstep"
echo "min_ref_step_pct = $&minref"
echo "max_ref_step_pct = $&maxref"
echo "vptat0_v = $&vp0"
echo "vptat16_v = $&vp16"
echo "vptat31_v = $&vp31"
echo "vref0_v = $&vr0"
echo "vref16_v = $&vr16"
echo "vref31_v = $&vr31"
.endc

.end
