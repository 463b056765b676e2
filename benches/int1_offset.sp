int1_offset   first integrator offset from two drift rates
* ----------------------------------------------------------------------------
* int1_offset.sp   first integrator offset from two drift rates
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/int1_dut.inc
.include $ROOT/benches/include/int1_wired.inc
.include $ROOT/benches/include/chopper.inc

* every node gets a DC path for the first operating point
.option rshunt=1e10

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

* rst falls after the p1 of cycle 1. D toggles, so X is sampled in even
* cycles and -Y in odd ones, X = Y = 0.25 V to cycle 5 and X - Y = 20 mV
* from cycle 6. Each window holds two chopper periods, so a chopped offset
* cancels in it and only what the chopper leaves is measured.
vrst  rsts  0 pwl(0 {vdd} 1.506u {vdd} 1.507u 0)
vp1x  p1xs  0 pulse({vdd} 0 504n 1n 1n 1510n 2u)
vp1y  p1ys  0 pulse(0 {vdd} 1.015u 1n 1n 489n 2u)

vxp   xps   0 pwl(0 0.375 6u 0.375 6.001u 0.38)
vxn   xns   0 pwl(0 0.125 6u 0.125 6.001u 0.12)
vyp   yps   0 pwl(0 0.375 6u 0.375 6.001u 0.37)
vyn   yns   0 pwl(0 0.125 6u 0.125 6.001u 0.13)

* ----------------------------------------------------------------------------
* Offset from the drift per cycle pair
* ----------------------------------------------------------------------------

.control
save v(op) v(on)
tran 2n 10u 0 10n
let x1 = v(op) - v(on)
meas tran a0 find x1 at=1.99u
meas tran b0 find x1 at=5.99u
meas tran b1 find x1 at=9.99u
let drift0 = (b0 - a0) / 2
let drift1 = (b1 - b0) / 2

* offset referred to X - Y, divided by X + Y
let offset_v = 0.02 * drift0 / (drift1 - drift0)
let offset_b = offset_v / 0.5
let offset_b_at_02 = offset_v / 0.2
print drift0 drift1 offset_v offset_b offset_b_at_02
.endc

.end
