bias_start   bias start-up from a supply ramp, loaded by both integrators
* ----------------------------------------------------------------------------
* bias_start.sp   bias start-up from a supply ramp
* ----------------------------------------------------------------------------

vdd   vdd   0 pwl(0 0 10u {vdd})

* ----------------------------------------------------------------------------
* Bias cell and the blocks it feeds
* ----------------------------------------------------------------------------

xdut  vdd 0 ibias1 ibias2 vcmi vocm bias

* ibias1 and ibias2 are read through 0 V sources
vm1   in1 ibias1 0
vm2   in2 ibias2 0

* The clock runs and rst is held through the ramp, as at power-up. D stays
* 0, so X is sampled every cycle.
vclk  clks  0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk  clks  clk 100
vrst  rst   0 {vdd}
xclk  vdd 0 clk rst 0 vdd p1 p1d p1x p1y p2 p2d cmp ch chb clkgen

vxp   xps   0 0.40
vxn   xns   0 0.10
vyp   yps   0 0.40
vyn   yns   0 0.10
rxp   xps   xp   10k
rxn   xns   xn   10k
ryp   yps   yp   10k
ryn   yns   yn   10k

xint1 vdd 0 xp xn yp yn p1 p1d p1x p1y p2 p2d ch chb rst vcmi vocm in1 x1p x1n x1p x1n integrator1
xint2 vdd 0 x1p x1n p1 p1d p2 p2d rst vcmi vocm in2 x2p x2n x2p x2n integrator2

* ----------------------------------------------------------------------------
* Currents and start-up time
* ----------------------------------------------------------------------------

.control
save i(vm1) i(vm2)

* The run stops at 16 us when the reference current has settled by then.
* Otherwise it is repeated to 35 us and read there, so a late start-up
* still gets its full figure. vcmi and vocm are not read, because behind
* their decoupling capacitors they are still settling at 16 us.
set accepted = 0
foreach stop 16 35
  if $accepted = 0
    tran 20n {$stop}u
    let last  = $stop*1e-6
    let begin = last - 3e-6
    let split = last - 1e-6

    meas tran i1 avg i(vm1) from=$&begin to=$&last
    meas tran i1_early avg i(vm1) from=$&begin to=$&split
    meas tran i1_late avg i(vm1) from=$&split to=$&last
    meas tran i2 avg i(vm2) from=$&begin to=$&last

    * ibias1 mirrors the reference current, so its 90% crossing stands for
    * it. A missing crossing fails the figure.
    let threshold = 0.9*i1
    let t90 = 1
    meas tran t90 when i(vm1)=$&threshold rise=1

    let drift = abs(i1_late - i1_early)
    if (t90 lt begin) and (drift lt 1e-3*abs(i1))
      set accepted = 1
    end
    if $stop = 35
      set accepted = 1
    end
    let stop_us = $stop
  end
end

let t_us = t90*1e6
let i1_ua = i1*1e6
let i2_ua = i2*1e6
print t_us i1_ua i2_ua stop_us
.endc

.end
