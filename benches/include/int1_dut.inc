* ----------------------------------------------------------------------------
* int1_dut.inc   first integrator with its inputs, bias and loads
* ----------------------------------------------------------------------------

vdd   vdd   0 {vdd}

.include $ROOT/benches/include/phases.inc
.include $ROOT/benches/include/refs.inc

* sources xps xns yps yns p1xs p1ys rsts come from the bench
rxp   xps   xp   10k
rxn   xns   xn   10k
ryp   yps   yp   10k
ryn   yns   yn   10k
rp1x  p1xs  p1x  100
rp1y  p1ys  p1y  100
rrst  rsts  rst  100

xdut vdd 0 xp xn yp yn p1 p1d p1x p1y p2 p2d ch chb rst vcmi vocm ibias1 op on fp fn integrator1

.include $ROOT/benches/include/int1_load.inc

* ----------------------------------------------------------------------------
* Operating point helpers
* ----------------------------------------------------------------------------

* The switched-capacitor CMFB control nodes float at the operating point, so
* it would start both OTAs at a rail and the first cycles would drag the sum
* nodes with the output common mode. For the operating point alone, each
* control node gets a current that sets its output common mode near vocm. The
* currents are gone from 21 ns, before the first clock edge. Turned off at
* 1 ns, they made the first time step fail in some corners.
vstart start 0 pwl(0 1 20n 1 21n 0)
bstart1 0 xdut.cmc    i = 10n * ((v(op) + v(on)) / 2 - v(vocm)) * v(start)
bstart2 0 xload2.ctrl i = 10n * ((v(x2p) + v(x2n)) / 2 - v(vocm)) * v(start)
