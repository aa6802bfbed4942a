* ==============================================================================
* converter.spice    self-chopped ping-pong ramp converter
* ==============================================================================

.subckt converter VDDA VSS VBP VBPC VIN RUNH PHASE

* ------------------------------------------------------------------------------
* Charge current, one PTAT copy (2.5 uA)
* ------------------------------------------------------------------------------
* Four times the gate area of a 4u/8u copy with its 4u/4u cascode halves the
* drift of the two converters' current ratio, which the trim leaves. The
* cascode is scaled too, because its offset moves the copy's VSD. The 8.2u
* width makes up what the longer channel loses, to keep 2.5 uA.
XMC   CS     VBP    VDDA  VDDA sg13_hv_pmos w=8.2u l=16u
XMCC  CHARGE VBPC   CS    VDDA sg13_hv_pmos w=8.2u l=8u

* ------------------------------------------------------------------------------
* Current steering
* ------------------------------------------------------------------------------
* The switches stay saturated. Their bulk sits on VDDA, so the body effect
* holds CHARGE near 1.6 V, above the highest ramp, and the old ramp can never
* discharge into the new one while both switches overlap.
XSA   RAMPA  STEERA CHARGE VDDA sg13_hv_pmos w=1u l=1u
XSB   RAMPB  STEERB CHARGE VDDA sg13_hv_pmos w=1u l=1u

* ------------------------------------------------------------------------------
* Ramp capacitors and resets
* ------------------------------------------------------------------------------
XCA   RAMPA  VSS    cap_cmim w=31.6u l=31.6u
XCB   RAMPB  VSS    cap_cmim w=31.6u l=31.6u
XRA   RAMPA  RESETA VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u
XRB   RAMPB  RESETB VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u

* ------------------------------------------------------------------------------
* Input swap
* ------------------------------------------------------------------------------
* Phase 0 puts ramp A on INP and VIN on INN, phase 1 puts VIN on INP and
* ramp B on INN. A gate joins VIN only to a node that was just at VIN, and the
* half-size dummies on the VIN side take back the channel charge.
XTAN  INP    SEL0   RAMPA VSS  sg13_hv_nmos w=0.6u l=0.45u
XTAP  INP    SEL0B  RAMPA VDDA sg13_hv_pmos w=0.6u l=0.45u
XTVNN INN    SEL0   VIN   VSS  sg13_hv_nmos w=0.6u l=0.45u
XTVNP INN    SEL0B  VIN   VDDA sg13_hv_pmos w=0.6u l=0.45u

XTBN  INN    SEL1   RAMPB VSS  sg13_hv_nmos w=0.6u l=0.45u
XTBP  INN    SEL1B  RAMPB VDDA sg13_hv_pmos w=0.6u l=0.45u
XTVPN INP    SEL1   VIN   VSS  sg13_hv_nmos w=0.6u l=0.45u
XTVPP INP    SEL1B  VIN   VDDA sg13_hv_pmos w=0.6u l=0.45u

XDNN  VIN    SEL0B  VIN   VSS  sg13_hv_nmos w=0.3u l=0.45u
XDNP  VIN    SEL0   VIN   VDDA sg13_hv_pmos w=0.3u l=0.45u
XDPN  VIN    SEL1B  VIN   VSS  sg13_hv_nmos w=0.3u l=0.45u
XDPP  VIN    SEL1   VIN   VDDA sg13_hv_pmos w=0.3u l=0.45u

* ------------------------------------------------------------------------------
* Comparator and phase driver
* ------------------------------------------------------------------------------
XCMP  VDDA VSS VBP VBPC INP INN CMP RUNH comparator
XDRV  VDDA VSS CMP RUNH PHASE STEERA STEERB RESETA RESETB SEL0 SEL0B SEL1 SEL1B
+     phase_driver

.ends converter
