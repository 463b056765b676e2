comparator_decide
* ----------------------------------------------------------------------------
* comparator_decide.sp   decision time and latch check in the gap
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vddc  vddc  0  {vdd}
vddk  vddk  0  {vdd}
vss   vss   0  0
vcmi  vcmi  0  {0.21*vdd}
vocm  vocm  0  {0.42*vdd}

* ----------------------------------------------------------------------------
* Clock, 1 MHz through 100 ohm
* ----------------------------------------------------------------------------

vclk  clks  0    pulse(0 {vdd} 0 1n 1n 499n 1000n)
rclk  clks  clk  100

* ----------------------------------------------------------------------------
* Integrator outputs
* ----------------------------------------------------------------------------

* x1 and x2 carry the same value, which is then the sum (x1 + x2)/2, and the
* sum node sees 0.99 of it. Each value is set in p1, a cycle before the p2d
* edge that samples it.
* Decisions at 1 to 4 us set, hold, clear and hold D with +0.2 V, +1 mV,
* -0.2 V and -1 mV, so a state-dependent offset shows as a wrong decision.
* The four timed cases follow at 5 to 8 us, each flipping d and db.
.param sset   =  0.2
.param shold1 =  0.001
.param sclear = -0.2
.param shold0 = -0.001
.param splus  =  0.001
.param sminus = -0.001
.param sbig   =  0.2
.param sneg   = -0.2

vx1p  x1ps  0  pwl(0 {0.42*vdd+sset/2}
+ 1250n {0.42*vdd+sset/2}   1251n {0.42*vdd+shold1/2}
+ 2250n {0.42*vdd+shold1/2} 2251n {0.42*vdd+sclear/2}
+ 3250n {0.42*vdd+sclear/2} 3251n {0.42*vdd+shold0/2}
+ 4250n {0.42*vdd+shold0/2} 4251n {0.42*vdd+splus/2}
+ 5250n {0.42*vdd+splus/2}  5251n {0.42*vdd+sminus/2}
+ 6250n {0.42*vdd+sminus/2} 6251n {0.42*vdd+sbig/2}
+ 7250n {0.42*vdd+sbig/2}   7251n {0.42*vdd+sneg/2})
vx1n  x1ns  0  pwl(0 {0.42*vdd-sset/2}
+ 1250n {0.42*vdd-sset/2}   1251n {0.42*vdd-shold1/2}
+ 2250n {0.42*vdd-shold1/2} 2251n {0.42*vdd-sclear/2}
+ 3250n {0.42*vdd-sclear/2} 3251n {0.42*vdd-shold0/2}
+ 4250n {0.42*vdd-shold0/2} 4251n {0.42*vdd-splus/2}
+ 5250n {0.42*vdd-splus/2}  5251n {0.42*vdd-sminus/2}
+ 6250n {0.42*vdd-sminus/2} 6251n {0.42*vdd-sbig/2}
+ 7250n {0.42*vdd-sbig/2}   7251n {0.42*vdd-sneg/2})
rx1p  x1ps  x1p  10k
rx1n  x1ns  x1n  10k
rx2p  x1ps  x2p  10k
rx2n  x1ns  x2n  10k

* ----------------------------------------------------------------------------
* Sum node, comparator and clock generator
* ----------------------------------------------------------------------------

xsum  vss x1p x1n x2p x2n p1 p2d vcmi vocm sp sn  ffsum
xcmp  vddc vss sp sn cmp d db                     comparator
xclk  vddk vss clk d db p1 p1d p1x p1y p2 p2d cmp clkgen

* Estimated switch-gate loads of both integrators
cp1   p1   0  0.5p
cp1d  p1d  0  0.3p
cp1x  p1x  0  0.3p
cp1y  p1y  0  0.3p
cp2   p2   0  0.5p
cp2d  p2d  0  0.4p

* Bitstream buffer of the top cell
cd    d    0  10f
cdb   db   0  10f

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(p1) v(p1d) v(p2d) v(d) v(db) i(vddc) i(vddk)
tran 1n 8600n

let supply = v(vdd)[0]
let half   = 0.5*supply
let high   = 0.9*supply
let low    = 0.1*supply

* Timed cases
* A failed meas keeps the preset, which fails the margin.
compose rising values 1 0 1 0
let decide = vector(4)
let gap    = vector(4)
let index  = 0
while index < 4
  let count = index + 6
  let edge  = 1
  let rise  = 0
  let up    = 1
  let down  = 1
  meas tran edge when v(p2d)=$&half fall=$&count
  meas tran rise when v(p1)=$&half rise=$&count
  if rising[index] > 0.5
    meas tran up when v(d)=$&high rise=1 td=$&edge
    meas tran down when v(db)=$&low fall=1 td=$&edge
  else
    meas tran up when v(db)=$&high rise=1 td=$&edge
    meas tran down when v(d)=$&low fall=1 td=$&edge
  end
  let decide[index] = (up gt down)*up + (up le down)*down - edge
  let gap[index] = rise - edge
  let index = index + 1
end
let t_decide_ns      = 1e9*maximum(decide)
let gap_ns           = 1e9*minimum(gap)
let decide_margin_ns = 1e9*minimum(gap - decide)

* d against db through every p1d-high interval after the first decision
let checked = (time gt 1u) and (v(p1d) gt half)
let same    = (v(d) gt half) eq (v(db) gt half)
let clashes = floor(mean(checked and same)*length(time) + 0.5)

* Every decision read in the middle of its p1
compose expected values 1 1 0 0 1 0 1 0
let wrong = 0
let index = 0
while index < 8
  let at    = (index + 1)*1u + 250n
  let level = (1 - expected[index])*supply
  meas tran level find v(d) at=$&at
  let wrong = wrong + ((level gt half) ne (expected[index] gt 0.5))
  let index = index + 1
end
let latch_errors = clashes + wrong

* Supply power of each block over the four timed cases
meas tran icmp avg i(vddc) from=4600n to=8600n
meas tran iclk avg i(vddk) from=4600n to=8600n
let comparator_uw = -1e6*icmp*supply
let clkgen_uw     = -1e6*iclk*supply

print t_decide_ns gap_ns decide_margin_ns latch_errors comparator_uw clkgen_uw
.endc

.end
