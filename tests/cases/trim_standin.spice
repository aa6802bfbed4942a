* ==============================================================================
* trim_standin.spice    trim block with a known tap law
* ==============================================================================
* VPTAT is 0.73 V times (1 + step) to the power of the code minus 16, and one
* code (odd) takes an extra factor (1 + extra). VREF stays at 1.05 V. Both
* leave through the string's source resistance.

.param step=0.002 odd=100 extra=0

.subckt trim VDDA VDDD VSS VBP VBPC E3 VREF VPTAT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
BCODE  code VSS V = 16 * (v(TRIM4) > v(VDDD) / 2) + 8 * (v(TRIM3) > v(VDDD) / 2)
+                 + 4 * (v(TRIM2) > v(VDDD) / 2) + 2 * (v(TRIM1) > v(VDDD) / 2)
+                 + (v(TRIM0) > v(VDDD) / 2)
BPTAT  tap  VSS V = 0.73 * pow(1 + step, v(code) - 16) * (1 + extra * (abs(v(code) - odd) < 0.5))
RPTAT  tap  VPTAT 73k
VREFS  ref  VSS 1.05
RREF   ref  VREF 39k
RE3    E3   VSS 100k
.ends trim
