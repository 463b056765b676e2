* ----------------------------------------------------------------------------
* int1_load.inc   stages after the first integrator
* ----------------------------------------------------------------------------

* integrator2 samples x1 on op/on, ffsum takes x1 and x2, the comparator
* takes the sum
xload2 vdd 0 op on p1 p1d p2 p2d rst vcmi vocm ibias2 x2p x2n x2p x2n integrator2
xloads 0 op on x2p x2n p1 p2d vcmi vocm sp sn ffsum
xloadc vdd 0 sp sn cmp d db comparator
cd    d   0 20f
cdb   db  0 20f

* The comparator's latch is bistable, and gmin and source stepping could
* leave it metastable or end in NaN on every node (int1_loop and int1_settle
* mismatch samples at ss_cold and ss_hot). For the operating point a 1 mS tie
* sets q high and qb low, so the latch has one solution. The tie fades
* before cmp rises at 4 ns and the benches turn it off for their static runs.
.nodeset v(xloadc.q)={vdd} v(xloadc.qb)=0
vlatch   latchstart 0         pwl(0 1 2n 1 3n 0)
btlatchq  xloadc.q  0 i = 1m * (v(xloadc.q) - v(vdd)) * v(latchstart)
btlatchqb xloadc.qb 0 i = 1m * v(xloadc.qb) * v(latchstart)
