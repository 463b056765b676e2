int1_reset   OTA1 common modes after a reset
* ----------------------------------------------------------------------------
* int1_reset.sp   OTA1 common modes after a reset
* ----------------------------------------------------------------------------

.include $ROOT/benches/include/int1_dut.inc
.include $ROOT/benches/include/int1_wired.inc
.include $ROOT/benches/include/chopper.inc

* every node gets a DC path for the first operating point
.option rshunt=1e10

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

* rst falls after the p1 of cycle 2, and X = 0 is sampled every cycle
vrst  rsts  0 pwl(0 {vdd} 2.506u {vdd} 2.507u 0)
vp1x  p1xs  0 pulse({vdd} 0 504n 1n 1n 510n 1u)
vp1y  p1ys  0 0

vxp   xps   0 0.25
vxn   xns   0 0.25
vyp   yps   0 0.25
vyn   yns   0 0.25

* ----------------------------------------------------------------------------
* Common modes 32 cycles after reset
* ----------------------------------------------------------------------------

.control
save v(xdut.sump) v(xdut.sumn) v(xdut.xota.tail) v(vdd) v(vcmi)
tran 2n 34.5u 0 10n
let input_cm = (v(xdut.sump) + v(xdut.sumn)) / 2 - v(vcmi)
let tail_drop = v(vdd) - v(xdut.xota.tail)
meas tran icm find input_cm at=34.49u
meas tran tail_vsd find tail_drop at=34.49u
let in_cm_err_mv = icm * 1000
print in_cm_err_mv tail_vsd
.endc

.end
