* modulator_dc: whole modulator at B = +0.5 then -0.5, X + Y = 0.4 V
.include $ROOT/netlist/aucratio.spice

* ----------------------------------------------------------------------------
* Supply, clock and reset
* ----------------------------------------------------------------------------

.param vcm = 0.25  high = 0.3  low = 0.1

* The supply ramps up in 100 ns, because with it up from the start the
* latches and the floating sum nodes stop the operating point at ff_cold.
vdd  vdd 0 pwl(0 0 100n {vdd})

* CLK falls on whole microseconds, where BS is sampled
vclk clk_s 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_s clk 100

* reset before each half, inputs swapped during the second reset
vrst rst_s 0 pwl(0 {vdd} 4.25u {vdd} 4.251u 0 292.25u 0 292.251u {vdd} 296.25u {vdd} 296.251u 0)
rrst rst_s rst 100

* ----------------------------------------------------------------------------
* Inputs through 10 kohm
* ----------------------------------------------------------------------------

vxp xp_s 0 pwl(0 {vcm + high/2} 292.25u {vcm + high/2} 292.251u {vcm + low/2})
vxn xn_s 0 pwl(0 {vcm - high/2} 292.25u {vcm - high/2} 292.251u {vcm - low/2})
vyp yp_s 0 pwl(0 {vcm + low/2} 292.25u {vcm + low/2} 292.251u {vcm + high/2})
vyn yn_s 0 pwl(0 {vcm - low/2} 292.25u {vcm - low/2} 292.251u {vcm - high/2})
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

.tran 1u 585u 0 10n

.control
save v(bs)
run
linearize v(bs)
wrdata bits.txt v(bs)
.endc

.end
