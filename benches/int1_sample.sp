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

* rst falls after the p1 of cycle 2, which samples X = 0. Cycles 3 and 4
* sample X = 0 again, for the drift that the integrator shows with no input.
* Cycles 5 to 12 sample X = 0.3 V, Y = 0.1 V, X = 0.1 V and Y = 0.3 V, each
* in two cycles, one in each chopper state, so that what the chopper adds
* with alternating sign cancels in every step.
vrst  rsts  0 pwl(0 {vdd} 2.506u {vdd} 2.507u 0)
vdx   dx    0 pwl(0 1 0.75u 1 0.751u 0 1.75u 0 1.751u 1 6.75u 1 6.751u 0 8.75u 0 8.751u 1
+                10.75u 1 10.751u 0)
vdy   dy    0 pwl(0 0 6.75u 0 6.751u 1 8.75u 1 8.751u 0 10.75u 0 10.751u 1)
bp1x  p1xs  0 v = v(p1ds) * v(dx)
bp1y  p1ys  0 v = v(p1ds) * v(dy)

vxp   xps   0 pwl(0 0.25 4.9u 0.25 4.901u 0.40 8.9u 0.40 8.901u 0.30)
vxn   xns   0 pwl(0 0.25 4.9u 0.25 4.901u 0.10 8.9u 0.10 8.901u 0.20)
vyp   yps   0 pwl(0 0.30 8.9u 0.30 8.901u 0.40)
vyn   yns   0 pwl(0 0.20 8.9u 0.20 8.901u 0.10)

* ----------------------------------------------------------------------------
* Ratio of the steps
* ----------------------------------------------------------------------------

.control
save v(op) v(on)
tran 2n 13u 0 10n
let x1 = v(op) - v(on)
meas tran s2 find x1 at=2.99u
meas tran s4 find x1 at=4.99u
meas tran s6 find x1 at=6.99u
meas tran s8 find x1 at=8.99u
meas tran s10 find x1 at=10.99u
meas tran s12 find x1 at=12.99u

* steps less the drift of a cycle pair with no input
let drift = s4 - s2
let ratio_xy = -(s6 - s4 - drift) / (s8 - s6 - drift)
let ratio_yx = -(s10 - s8 - drift) / (s12 - s10 - drift)
let error_xy = ratio_xy / 3 - 1
let error_yx = ratio_yx * 3 - 1
let ratio_error = error_xy
if abs(error_yx) > abs(error_xy)
  let ratio_error = error_yx
end
let drift_mv = drift * 1000 / 2
print drift_mv ratio_xy ratio_yx ratio_error
.endc

.end
