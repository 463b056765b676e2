comparator_decide
* ----------------------------------------------------------------------------
* comparator_decide.sp   decisions, offset and chopper phases
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, bias cell and reset
* ----------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vddc  vddc  0  {vdd}
vddk  vddk  0  {vdd}
vss   vss   0  0

.include $ROOT/benches/include/refs.inc

* The operating point stopped at 1.08 V with the bias loop off, and the
* fallback left vcmi and vocm tens of mV from their values. A 1e12 ohm shunt
* on every node (under 1 pA) lets it converge, as in modulator_dc. It is set
* at 1.08 V only. At tt, where the operating point converges without it, it
* stopped two of 30 mismatch runs on a time step too small at vocm.
.if (vdd < 1.15)
.option rshunt=1e12
.endif

* rst falls just before p2 of the third cycle, as in the integrator benches
vrst  rsts  0  pwl(0 {vdd} 2256n {vdd} 2257n 0)
rrst  rsts  rst  100

* ----------------------------------------------------------------------------
* Clock, 1 MHz through 100 ohm
* ----------------------------------------------------------------------------

* CLK starts high, so the sum nodes are reset at the operating point and the
* first decision, at 0.754 us, is already a valid one.
vclk  clks  0    pulse({vdd} 0 250n 1n 1n 499n 1000n)
rclk  clks  clk  100

* ----------------------------------------------------------------------------
* Integrator outputs
* ----------------------------------------------------------------------------

* x1 and x2 carry the same value s, so the sum (x1 + x2)/2 is s as well, and
* the sum node sees 0.99 of it. Each value is set in p1 and decided at the
* p2d edge of the next cycle, at k + 0.754 us.
* Path a decides -0.2 V (clears D), -1 mV (holds it), +1 mV, -1 mV, +0.2 V,
* +1 mV (a hold after +0.2 V) and -0.2 V. The flips in cycles 2, 3, 4 and 6
* are the timed cases.
.param sclear = -0.2
.param shold0 = -0.001
.param splus  =  0.001
.param sminus = -0.001
.param sbig   =  0.2
.param shold1 =  0.001
.param sneg   = -0.2

vsig  sig   0  pwl(0 {sclear}
+ 1000n {sclear} 1001n {shold0}
+ 2000n {shold0} 2001n {splus}
+ 3000n {splus}  3001n {sminus}
+ 4000n {sminus} 4001n {sbig}
+ 5000n {sbig}   5001n {shold1}
+ 6000n {shold1} 6001n {sneg})

bx1p  x1ps  0  v=v(vocm)+v(sig)/2
bx1n  x1ns  0  v=v(vocm)-v(sig)/2
rx1p  x1ps  x1p  10k
rx1n  x1ns  x1n  10k
rx2p  x1ps  x2p  10k
rx2n  x1ns  x2n  10k

* Path b, a second ffsum and comparator on the same phases, searches its trip
* point from s = 0 in halving steps of 16 mV down to 0.5 mV while path a runs
* the fixed cases, so the bench needs seven cycles rather than twelve. Each
* step is charged onto ctrk in p1, while D is latched.
vwin  win   0  pwl(0 0
+ 800n 0  801n 16m   899n 16m   900n 0
+ 1800n 0 1801n 8m   1899n 8m   1900n 0
+ 2800n 0 2801n 4m   2899n 4m   2900n 0
+ 3800n 0 3801n 2m   3899n 2m   3900n 0
+ 4800n 0 4801n 1m   4899n 1m   4900n 0
+ 5800n 0 5801n 0.5m 5899n 0.5m 5900n 0)
btrk  0     trk  i=1p*v(win)/99n*(v(dtb)-v(dt))/v(vdd)
ctrk  trk   0    1p
rtrk  trk   0    1e12

bt1p  t1ps  0  v=v(vocm)+v(trk)/2
bt1n  t1ns  0  v=v(vocm)-v(trk)/2
rt1p  t1ps  t1p  10k
rt1n  t1ns  t1n  10k
rt2p  t1ps  t2p  10k
rt2n  t1ns  t2n  10k

* ----------------------------------------------------------------------------
* Sum nodes, comparators and clock generator
* ----------------------------------------------------------------------------

xsum  vss x1p x1n x2p x2n p1 p2d vcmi vocm sp sn  ffsum
xcmp  vddc vss sp sn cmp d db                     comparator
xclk  vddk vss clk rst d db p1 p1d p1x p1y p2 p2d cmp ch chb clkgen

xsumb vss t1p t1n t2p t2n p1 p2d vcmi vocm tp tn  ffsum
xcmpb vddc vss tp tn cmp dt dtb                   comparator

* Estimated switch-gate loads of both integrators
cp1   p1   0  0.5p
cp1d  p1d  0  0.3p
cp1x  p1x  0  0.3p
cp1y  p1y  0  0.3p
cp2   p2   0  0.5p
cp2d  p2d  0  0.4p

* Four chopper switch gates of OTA1 and their wiring on each phase
cch   ch   0  80f
cchb  chb  0  80f

* Bitstream buffer on path a, and the same plus the clock generator's gates
* on path b
cd    d    0  10f
cdb   db   0  10f
cdt   dt   0  15f
cdtb  dtb  0  15f

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(p1) v(p2) v(p1d) v(p2d) v(d) v(db) v(dt) v(ch) v(chb) v(t1ps) v(t1ns) i(vddc) i(vddk)
tran 1n 6900n 0 50n

let supply = v(vdd)[0]
let half   = 0.5*supply
let high   = 0.9*supply
let low    = 0.1*supply

* ----------------------------------------------------------------------------
* Decision time, path a
* ----------------------------------------------------------------------------

* A failed meas keeps the preset, which fails the margin.
compose fall   values 3 4 5 7
compose rising values 1 0 1 0
let decide = vector(4)
let gap    = vector(4)
let index  = 0
while index < 4
  let count = fall[index]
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

* ----------------------------------------------------------------------------
* Latch, path a
* ----------------------------------------------------------------------------

* d against db through every p1d-high interval after the first decision
let checked = (time gt 0.8u) and (v(p1d) gt half)
let same    = (v(d) gt half) eq (v(db) gt half)
let clashes = floor(mean(checked and same)*length(time) + 0.5)

* every decision, read 0.1 us after it
compose expected values 0 0 1 0 1 1 0
let wrong = 0
let index = 0
while index < 7
  let at    = index*1u + 850n
  let level = (1 - expected[index])*supply
  meas tran level find v(d) at=$&at
  let wrong = wrong + ((level gt half) ne (expected[index] gt 0.5))
  let index = index + 1
end
let latch_errors = clashes + wrong

* ----------------------------------------------------------------------------
* Offset, path b
* ----------------------------------------------------------------------------

* The trip point lies between the lowest s decided high and the highest s
* decided low. With no decision of one sign it is taken at the 32 mV edge of
* the search, which fails any bound below that.
let above = 0.032
let below = -0.032
let index = 0
while index < 7
  let at   = index*1u + 754n
  let late = index*1u + 850n
  meas tran plus find v(t1ps) at=$&at
  meas tran minus find v(t1ns) at=$&at
  meas tran level find v(dt) at=$&late
  let s = plus - minus
  if level > half
    let above = (s lt above)*s + (s ge above)*above
  else
    let below = (s gt below)*s + (s le below)*below
  end
  let index = index + 1
end
let offset_mv     = 500*(above + below)
let offset_res_mv = 1000*(above - below)

* ----------------------------------------------------------------------------
* Chopper phases
* ----------------------------------------------------------------------------

* ch stays high through rst and the p2 in which rst falls, then both phases
* change in every gap after p2d falls. A failed meas keeps a preset that
* counts as a fault.
let chopper_errors = 0
let first = 1
meas tran first when v(p2d)=$&half fall=3
let hold = (time lt first) and ((v(ch) lt high) or (v(chb) gt low))
let chopper_errors = chopper_errors + floor(mean(hold)*length(time) + 0.5)

* state in the middle of p1 and of p2
let index = 0
while index < 7
  let state = (index lt 3) + (index ge 3)*((index - 3) % 2)
  let at = index*1u
  meas tran phase find v(ch) at=$&at
  meas tran phaseb find v(chb) at=$&at
  let chopper_errors = chopper_errors + ((phase gt half) ne state) + ((phaseb gt half) eq state)
  let at = index*1u + 500n
  meas tran phase find v(ch) at=$&at
  meas tran phaseb find v(chb) at=$&at
  let chopper_errors = chopper_errors + ((phase gt half) ne state) + ((phaseb gt half) eq state)
  let index = index + 1
end

* each change, from the p2d fall to the next p2 rise
let nonoverlap = vector(5)
let delay      = vector(5)
let settle     = vector(5)
let index = 0
while index < 5
  let count = index + 3
  let edge  = 1
  let next  = 0
  meas tran edge when v(p2d)=$&half fall=$&count
  if index < 4
    let later = count + 1
    meas tran next when v(p2)=$&half rise=$&later
  else
    let next = 7u
  end
  let look  = edge - 100n
  let start = 0
  let off   = 1
  let cross = 1
  let on    = 0
  let done  = 1
  let odd   = index % 2
  if odd < 0.5
    meas tran start when v(ch)=$&high fall=1 td=$&look
    meas tran cross when v(ch)=$&half fall=1 td=$&look
    meas tran off when v(ch)=$&low fall=1 td=$&look
    meas tran on when v(chb)=$&low rise=1 td=$&look
    meas tran done when v(chb)=$&high rise=1 td=$&look
  else
    meas tran start when v(chb)=$&high fall=1 td=$&look
    meas tran cross when v(chb)=$&half fall=1 td=$&look
    meas tran off when v(chb)=$&low fall=1 td=$&look
    meas tran on when v(ch)=$&low rise=1 td=$&look
    meas tran done when v(ch)=$&high rise=1 td=$&look
  end
  let nonoverlap[index] = on - off
  let delay[index]      = cross - edge
  let settle[index]     = done - edge
  let chopper_errors = chopper_errors + (start lt edge) + (done gt next) + (on lt off)
  let index = index + 1
end
let chopper_nonoverlap_ns = 1e9*minimum(nonoverlap)
let chopper_delay_ns      = 1e9*maximum(delay)
let chopper_settle_ns     = 1e9*maximum(settle)

* one change of each phase in every gap from the third
let points   = length(time)
let last     = points - 1
let before   = points - 2
let chigh    = v(ch) gt half
let cbhigh   = v(chb) gt half
let changes  = mean(abs(chigh[1,$&last] - chigh[0,$&before]))*last
let changesb = mean(abs(cbhigh[1,$&last] - cbhigh[0,$&before]))*last
let chopper_errors = chopper_errors + abs(floor(changes + 0.5) - 5) + abs(floor(changesb + 0.5) - 5)

* ----------------------------------------------------------------------------
* Supply power over four cycles of timed cases
* ----------------------------------------------------------------------------

* Both comparators draw from vddc, so its current is halved.
meas tran icmp avg i(vddc) from=2750n to=6750n
meas tran iclk avg i(vddk) from=2750n to=6750n
let comparator_uw = -0.5e6*icmp*supply
let clkgen_uw     = -1e6*iclk*supply

print t_decide_ns gap_ns decide_margin_ns latch_errors offset_mv offset_res_mv
print chopper_errors chopper_nonoverlap_ns chopper_delay_ns chopper_settle_ns
print comparator_uw clkgen_uw
.endc

.end
