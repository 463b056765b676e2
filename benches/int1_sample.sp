int1_sample   ratio of sampled X and Y charges
* ----------------------------------------------------------------------------
* int1_sample.sp   ratio of sampled X and Y charges
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/int1_dut.inc
.include $ROOT/benches/include/int1_wired.inc
.include $ROOT/benches/include/chopper.inc

* every node gets a DC path for the first operating point
.option rshunt=1e10

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

* rst falls after the p1 of cycle 2, which samples X = 0 as a baseline.
* Cycles 3 to 10 sample X = 0.3 V, Y = 0.1 V, X = 0.1 V and Y = 0.3 V, each
* in two cycles, one in each chopper state, so that what the chopper adds
* with alternating sign cancels in every step.
vrst  rsts  0 pwl(0 {vdd} 2.506u {vdd} 2.507u 0)
vdx   dx    0 pwl(0 1 0.75u 1 0.751u 0 1.75u 0 1.751u 1 4.75u 1 4.751u 0 6.75u 0 6.751u 1
+                8.75u 1 8.751u 0)
vdy   dy    0 pwl(0 0 4.75u 0 4.751u 1 6.75u 1 6.751u 0 8.75u 0 8.751u 1)
bp1x  p1xs  0 v = v(p1ds) * v(dx)
bp1y  p1ys  0 v = v(p1ds) * v(dy)

vxp   xps   0 pwl(0 0.25 2.9u 0.25 2.901u 0.40 6.9u 0.40 6.901u 0.30)
vxn   xns   0 pwl(0 0.25 2.9u 0.25 2.901u 0.10 6.9u 0.10 6.901u 0.20)
vyp   yps   0 pwl(0 0.30 6.9u 0.30 6.901u 0.40)
vyn   yns   0 pwl(0 0.20 6.9u 0.20 6.901u 0.10)

* ----------------------------------------------------------------------------
* Ratio of the steps
* ----------------------------------------------------------------------------

.control
save v(op) v(on)
tran 2n 11u 0 10n
let x1 = v(op) - v(on)
meas tran s2 find x1 at=2.99u
meas tran s4 find x1 at=4.99u
meas tran s6 find x1 at=6.99u
meas tran s8 find x1 at=8.99u
meas tran s10 find x1 at=10.99u
let ratio_xy = -(s4 - s2) / (s6 - s4)
let ratio_yx = -(s8 - s6) / (s10 - s8)
let error_xy = ratio_xy / 3 - 1
let error_yx = ratio_yx * 3 - 1
let ratio_error = error_xy
if abs(error_yx) > abs(error_xy)
  let ratio_error = error_yx
end
print ratio_xy ratio_yx ratio_error
.endc

.end
