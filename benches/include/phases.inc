* ----------------------------------------------------------------------------
* phases.inc   two-phase clock for block benches
* ----------------------------------------------------------------------------

* CLK high samples (p1), CLK low integrates (p2), 1 MHz, 1 ns edges. p1 and
* p1d are high from t = 0, so that the operating point finds the sampling
* capacitors and the CMFB capacitors connected, as at the start of a cycle.
vp1   p1s   0 pulse({vdd} 0 501n 1n 1n 509n 1u)
vp1d  p1ds  0 pulse({vdd} 0 504n 1n 1n 509n 1u)
vp2   p2s   0 pulse(0 {vdd} 512n 1n 1n 488n 1u)
vp2d  p2ds  0 pulse(0 {vdd} 512n 1n 1n 491n 1u)
* cmp starts low for 4 ns, so that the comparator starts in reset and not
* evaluating equal inputs, whose metastable latch failed the first time step
vcmp  cmps  0 pulse(0 {vdd} 4n 1n 1n 507n 1u)
rp1   p1s   p1   100
rp1d  p1ds  p1d  100
rp2   p2s   p2   100
rp2d  p2ds  p2d  100
rcmp  cmps  cmp  100
