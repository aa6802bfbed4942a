whole bench measurement on known signals
* ==============================================================================
* whole_known.sp    known sequence for the whole-circuit measurement
* ==============================================================================
* pd falls at 2.063 us and run rises 512 clock periods later. The PTAT clock
* has 1 us periods and the VREF clock 1.4 us, so the gate of 64 PTAT periods
* predicts 45.714 counts against a code of 46. The supplies carry 70 uA and
* 30 uA. The test appends the bench's parameters and control block.

.param vdd=3.3
.param vddd=1.2

* supplies
VDDA   vdda 0 3.3
IDDA   vdda 0 70u
VDDD   vddd 0 1.2
IDDD   vddd 0 30u

* host and logic
VSTART start    0 PWL(0 0 2.03u 0 2.032u 1.2 2.09u 1.2 2.092u 0)
VPD    pd       0 PWL(0 1.2 2.063u 1.2 2.064u 0 97.2u 0 97.201u 1.2)
VRUN   run      0 PWL(0 0 27.663u 0 27.664u 1.2 97u 1.2 97.001u 0)
VGATE  gate     0 PWL(0 0 32.005u 0 32.006u 1.2 96.005u 1.2 96.006u 0)
VDONE  done     0 PWL(0 0 97.2u 0 97.201u 1.2)
VCODE  code     0 PWL(0 0 97u 0 97.001u 46)
VEND   finished 0 PWL(0 0 97.3u 0 97.301u 1)

* oscillators, rising at 28.0005 us and 28.2005 us
VPTAT  osc_ptat 0 PULSE(0 1.2 28u 1n 1n 0.5u 1u)
VREF   osc_ref  0 PULSE(0 1.2 28.2u 1n 1n 0.7u 1.4u)

* measurement

.end
