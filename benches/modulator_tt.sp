* modulator_tt: whole modulator converting B = +0.25 at X + Y = 0.2 V
.include $ROOT/netlist/aucratio.spice

* ----------------------------------------------------------------------------
* Supply, clock and reset
* ----------------------------------------------------------------------------

.param vcm = 0.25  xdiff = 0.125  ydiff = 0.075

* The supply ramps up in 100 ns, because the latches and the floating sum
* nodes leave no operating point with the supply up.
vdd  vdd 0 pwl(0 0 100n {vdd})

* CLK falls on whole microseconds, where BS is sampled
vclk clk_s 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vrst rst_s 0 pwl(0 {vdd} 4.25u {vdd} 4.251u 0)
.include $ROOT/benches/include/pins.inc

* ----------------------------------------------------------------------------
* Inputs through 10 kohm
* ----------------------------------------------------------------------------

vxp xp_s 0 {vcm + xdiff/2}
vxn xn_s 0 {vcm - xdiff/2}
vyp yp_s 0 {vcm + ydiff/2}
vyn yn_s 0 {vcm - ydiff/2}
rxp xp_s xp 10k
rxn xn_s xn 10k
ryp yp_s yp 10k
ryn yn_s yn 10k

* ----------------------------------------------------------------------------
* Modulator and BS load
* ----------------------------------------------------------------------------

xdut vdd 0 xp xn yp yn clk rst bs aucratio
cbs  bs 0 50f

* a 1e12 ohm shunt on every node and a 10 ns step limit carry the run through
* the gaps, where the sum nodes float
.option rshunt=1e12

.tran 1u 293u 0 10n

.control
save v(bs) v(vdd) vdd#branch
run
let power = -v(vdd)*vdd#branch
meas tran power_w avg power from=5u to=292u
let power_uw = power_w*1e6
print power_uw
linearize v(bs)
wrdata bits.txt v(bs)
.endc

.end
