modulator_powerup   whole modulator from a supply ramp with a long reset
* ----------------------------------------------------------------------------
* modulator_powerup.sp   whole modulator from a supply ramp with a long reset
* ----------------------------------------------------------------------------

.include $ROOT/netlist/aucratio.spice

.param vcm = 0.25  xdiff = 0.125  ydiff = 0.075

* ----------------------------------------------------------------------------
* Supply ramp, clock and reset
* ----------------------------------------------------------------------------

* The supply ramps in 10 us and rst stays high to 40.25 us, after the bias
* has started. CLK runs from the start, so the CMFBs keep control in reset.
vdd  vdd 0 pwl(0 0 10u {vdd})
vclk clk_s 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vrst rst_s 0 pwl(0 0 10u {vdd} 40.25u {vdd} 40.251u 0)
.include $ROOT/benches/include/pins.inc

* ----------------------------------------------------------------------------
* B = +0.25 at X + Y = 0.2 V through 10 kohm
* ----------------------------------------------------------------------------

vxp xp_s 0 {vcm + xdiff/2}
vxn xn_s 0 {vcm - xdiff/2}
vyp yp_s 0 {vcm + ydiff/2}
vyn yn_s 0 {vcm - ydiff/2}
rxp xp_s xp 10k
rxn xn_s xn 10k
ryp yp_s yp 10k
ryn yn_s yn 10k

xdut vdd 0 xp xn yp yn clk rst bs aucratio
cbs  bs 0 50f

* as modulator_dc, a shunt on every node and a step limit carry the run
.option rshunt=1e12

.control
save v(bs)
tran 1u 330u 0 10n
linearize v(bs)
wrdata bits.txt v(bs)
.endc

.end
