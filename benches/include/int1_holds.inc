* ----------------------------------------------------------------------------
* int1_holds.inc   holds on the charge-held nodes of the int1 benches
* ----------------------------------------------------------------------------

* Each hold is an inductor and a resistor to a source. In the transient they
* are 1e9 H and 1e12 ohm, under 1 pA of leakage. For the static runs they
* become 1e18 H and 1 ohm, a short at DC whose resonance with the node
* capacitance lies far below 1 Hz. In the transient, 1e18 H stopped the first
* time step, 1e12 H threw the CMFB control node off at t = 0 at tt, and 1 H
* or 1e6 H let the step collapse at ff_cold or ss_cold. The outputs of both OTAs are held
* too, so a microvolt error on a held input can't rail the operating point,
* and the comparator's latch is held because it is bistable in reset.
.subckt hold node
lhold node  mid  1e9
rhold mid   src  1e12 noisy=0
vhold src   0    dc 0
.ends hold

xhold1  xdut.sump   hold
xhold2  xdut.sumn   hold
xhold3  xdut.cmc    hold
xhold4  op          hold
xhold5  on          hold
xhold6  xload2.inp  hold
xhold7  xload2.inn  hold
xhold8  xload2.ctrl hold
xhold9  x2p         hold
xhold10 x2n         hold
xhold11 sp          hold
xhold12 sn          hold
xhold13 xloadc.q    hold
