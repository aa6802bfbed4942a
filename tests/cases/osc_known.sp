* ==============================================================================
* osc_known.sp    known oscillators in place of pantherm_analog
* ==============================================================================
* The PTAT clock has a period of 0.9 us at code 0 and 0.95 us at code 31 (TRIM0
* follows the code), the VREF clock 1.7 us at code 0 and 1.75 us at code 31.
* VPTAT is 0.55 V at code 0 and 0.58 V at code 31, and falls by 0.05% while run
* is high. VREF is 1.05 V at code 0 and 1.06 V at code 31.

.subckt pantherm_analog VDDA VDDD VSS RUN PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OSC_PTAT OSC_REF
VFAST  fast    VSS PULSE(0 {vddd} 100n 1n 1n 449n 0.9u)
VSLOW  slow    VSS PULSE(0 {vddd} 100n 1n 1n 474n 0.95u)
VCLKR  refa    VSS PULSE(0 {vddd} 150n 1n 1n 849n 1.7u)
VCLKRS refb    VSS PULSE(0 {vddd} 150n 1n 1n 874n 1.75u)
BREF   OSC_REF VSS V = v(refa)*(1 - v(TRIM0)/{vddd}) + v(refb)*v(TRIM0)/{vddd}
BPTAT  OSC_PTAT VSS V = v(fast)*(1 - v(TRIM0)/{vddd}) + v(slow)*v(TRIM0)/{vddd}
BVPT   VPTAT   VSS V = (0.55 + 0.03*v(TRIM0)/{vddd})*(1 - 0.0005*v(RUN)/{vddd})
BVREF  VREF    VSS V = 1.05 + 0.01*v(TRIM0)/{vddd}
.ends pantherm_analog
