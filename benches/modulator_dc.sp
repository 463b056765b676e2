* modulator_dc: one half of the DC run, B = +0.5 or -0.5 at X + Y = 0.4 V
.include $ROOT/netlist/aucratio.spice

* ----------------------------------------------------------------------------
* Supply, clock and reset
* ----------------------------------------------------------------------------

* scripts/modulator_dc.py adds the header, the cells and the xdiff and ydiff
* of its half, and runs the two halves side by side.
.param vcm = 0.25

* The supply ramps up in 100 ns, because with it up from the start the
* latches and the floating sum nodes stop the operating point at ff_cold.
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

* The sum nodes float in the gap and the time step ran down to nothing at
* ss_cold and ss_hot. A 1e12 ohm shunt on every node (under 1 pA) and a 10 ns
* step limit carry the run through.
.option rshunt=1e12

.tran 1u 293u 0 10n

.control
save v(bs)
run
linearize v(bs)
wrdata bits.txt v(bs)
.endc

.end
