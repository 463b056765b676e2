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
* OTA1's current sets the voltage across its sense capacitors to vocm - vbn,
* the value that the refresh capacitors bring each cycle. Aimed at vocm
* itself, with 10 nA/V against the switch leakage at 125 C, it left the output
* common mode 30 to 50 mV from its periodic value, which Ci1 carried to the
* sum nodes for about ten cycles after reset.
vstart start 0 pwl(0 1 20n 1 21n 0)
bstart1 0 xdut.cmc    i = 100n * ((v(op) + v(on)) / 2 - v(xdut.cmc) - v(vocm) + v(xdut.vbn)) * v(start)
bstart2 0 xload2.ctrl i = 10n * ((v(x2p) + v(x2n)) / 2 - v(vocm)) * v(start)
