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
* Cycles 3 to 6 sample X = 0.3 V, Y = 0.1 V, then X = 0.1 V, Y = 0.3 V.
vrst  rsts  0 pwl(0 {vdd} 2.506u {vdd} 2.507u 0)
vp1x  p1xs  0 pwl(0 {vdd} 0.504u {vdd} 0.505u 0 2.014u 0 2.015u {vdd} 3.504u {vdd} 3.505u 0 5.014u 0
+                5.015u {vdd} 5.504u {vdd} 5.505u 0)
vp1y  p1ys  0 pwl(0 0 4.014u 0 4.015u {vdd} 4.504u {vdd} 4.505u 0 6.014u 0
+                6.015u {vdd} 6.504u {vdd} 6.505u 0)

vxp   xps   0 pwl(0 0.25 2.9u 0.25 2.901u 0.40 5u 0.40 5.001u 0.30)
vxn   xns   0 pwl(0 0.25 2.9u 0.25 2.901u 0.10 5u 0.10 5.001u 0.20)
vyp   yps   0 pwl(0 0.30 5u 0.30 5.001u 0.40)
vyn   yns   0 pwl(0 0.20 5u 0.20 5.001u 0.10)

* ----------------------------------------------------------------------------
* Ratio of the steps
* ----------------------------------------------------------------------------

.control
save v(op) v(on)
tran 0.5n 7u 0 10n
let x1 = v(op) - v(on)
meas tran s2 find x1 at=2.99u
meas tran s3 find x1 at=3.99u
meas tran s4 find x1 at=4.99u
meas tran s5 find x1 at=5.99u
meas tran s6 find x1 at=6.99u
let ratio_xy = -(s3 - s2) / (s4 - s3)
let ratio_yx = -(s5 - s4) / (s6 - s5)
let error_xy = ratio_xy / 3 - 1
let error_yx = ratio_yx * 3 - 1
let ratio_error = error_xy
if abs(error_yx) > abs(error_xy)
  let ratio_error = error_yx
end
print ratio_xy ratio_yx ratio_error
.endc

.end
