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

* The comparator's latch is bistable, and without a start state the first
* operating point failed in some mismatch samples.
.nodeset v(xloadc.q)={vdd} v(xloadc.qb)=0
