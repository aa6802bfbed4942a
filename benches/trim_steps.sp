pantherm trim_steps: VPTAT at every trim code
* ==============================================================================
* trim_steps.sp    VPTAT tap sweep over the 32 codes
* ==============================================================================
* The codes reach the trim block through the macro's own pins, with run low
* and the converters idle, so a pin crossed between the blocks shows as a step
* out of order.

.include $ROOT/blocks/pantherm_analog.spice

* ------------------------------------------------------------------------------
* Supplies and trim pins
* ------------------------------------------------------------------------------
VDDA  vdda_src 0 {vdd}
RDDA  vdda_src vdda 1
VDDD  vddd_src 0 {vddd}
RDDD  vddd_src vddd 1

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

VRUN  run   0 0

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
XANA  vdda vddd 0 run 0 t4 t3 t2 t1 t0 osc_ptat osc_ref pantherm_analog
CPTAT osc_ptat 0 10f
CREF  osc_ref  0 10f

.control
op
let logic = v(vddd)
set high = "$&logic"

* Results live in the const plot, because every op opens a new plot.
setplot const
let ptat_at = vector(32)
let ref_at  = vector(32)
let code  = 0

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
          let ptat_at[$&const.code] = v(xana.vptat)
          let ref_at[$&const.code]  = v(xana.vref)
          let const.code = const.code + 1
        end
      end
    end
  end
end

setplot const
let step    = (ptat_at[1,31] / ptat_at[0,30] - 1) * 100
let minstep = minimum(step)
let maxstep = maximum(step)
let vp0     = ptat_at[0]
let vp16    = ptat_at[16]
let vp31    = ptat_at[31]
let vr0     = ref_at[0]
let vr31    = ref_at[31]
let mu16    = ptat_at[16] / ref_at[16]
echo "codes = $&code"
echo "min_step_pct = $&minstep"
echo "max_step_pct = $&maxstep"
echo "vptat16_v = $&vp16"
echo "vptat0_v = $&vp0"
echo "vptat31_v = $&vp31"
echo "vref0_v = $&vr0"
echo "vref31_v = $&vr31"
echo "mu16 = $&mu16"
.endc

.end
