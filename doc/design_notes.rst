.. ----------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=======================
aucratio design notes
=======================

Each note records a failure met while designing, its cause and the fix.
Figures are from the schematic, except where a note names the extracted
integrator1 (8.10 and from 8.15 on). Unless a note names another run, each comes
from ``signoff sim signoff/aucratio.toml BENCH --corner C`` of one bench at
one corner (``--samples 0`` for nominal figures), and the section 6 and 7
figures from the runs of the chopper and bias-cell work, the clean-clone
``.ci/run`` on commit 8a2c080 and one ``make -j8 crossings``.

1. Comparator and clock generator
=================================

1.1 Comparator flipped on a 1 mV input of either sign
-----------------------------------------------------

The NOR latch loaded the StrongARM outputs with a Miller capacitance that
depended on the held state, which gave an offset of more than 1 mV toward
flipping D. Each StrongARM output now drives the latch through two inverters,
and comparator_decide checks a +1 mV decision after +0.2 V and a -1 mV
decision after -0.2 V, so a state-dependent offset shows as a wrong decision.

1.2 Bench blind to a held-state offset
--------------------------------------

With only the four flipping cases, comparator_decide could not see the fault
above. Every decision is now checked for its value, the hold cases included.

1.3 p1d fell late at ss_cold
----------------------------

The RC delay and the slow gates at 1.08 V put the fall of p1d 4.47 ns after p1
at ss_cold, outside the 2 to 4 ns window. The delay resistor was shortened
from 38 um to 35 um and a double-width inverter squares the RC node.

1.4 Clock edges too fast
------------------------

Oversized drivers gave 0.37 ns edges and needless supply current. The p1 and
p2 drivers are now 1.6/4 um and the others 1 to 1.3 um, for edges of about
1 ns.

1.5 PMOS drain and source exchanged
-----------------------------------

The kit's PMOS symbol has its drain pin at the bottom, the mirror of the NMOS
symbol, and the first drawings labelled it like the NMOS. The PMOS pins are
now labelled at their own positions.

1.6 comparator_decide took 9.5 minutes
--------------------------------------

ngspice limits the time step to the transient's print step, which was 20 ps.
The bench now uses a 1 ns step, which runs in about 50 s with edge times
within about 30 ps.

1.7 Operating point of the latch
--------------------------------

The operating point fails at every corner (gmin and source stepping) because
of the bistable latch and the floating sum node, and ngspice falls back to a
transient operating point. comparator_decide ignores the first microsecond
for this reason.

1.8 Comparator offset under mismatch
------------------------------------

With the 2/0.13 um input pair, 30 fixed-seed samples of comparator_decide at
tt put the trip point of ffsum and the comparator about 17 mV (one sigma)
from zero, and several beyond the ±32 mV search. The input pair gave most of
it and the minimum-width resets much of the rest, while a larger latch pair
helped little. The input pair is now 8/0.5 um and the resets 1.2/0.5 um. The
30 samples gave 5.9 mV (one sigma) and at most 16.3 mV, and the decision at
ss_cold takes 2.4 ns of the 9.9 ns gap.

1.9 Chopper divider lengthened the gap
--------------------------------------

The gap NOR of the divide-by-two stage reads g2, the RC node of the gap after
p2d, and its gate lengthened that gap by 0.22 ns at tt. The delay capacitor
is trimmed from 10 um to 9.87 um square, which restores the original length
within 10 ps.

1.10 Operating point with the bias cell
---------------------------------------

With vcmi and vocm from the bias cell, the operating point of
comparator_decide at ss_cold ended in NaN in the bias loop, and the transient
fallback started the run with vcmi and vocm 35 to 40 mV low. A 1e12 ohm shunt
on every node lets the operating point converge at 1.08 V. At 1.2 V and
above, two of 30 mismatch samples with the shunt stopped on a time step too
small at vocm, and the same runs complete without it, so the bench applies
the shunt at 1.08 V only.

1.11 Step source of the offset search
-------------------------------------

A behavioural source stepped by the comparator output made the tt operating
point fall back to a transient one. XSPICE bridges fixed that, but ngspice
then lowered trtol to 1 for the whole circuit. With the shunt above the plain
source converges, so no bridge is used.

2. First integrator
===================

2.1 Output common mode railed during reset
------------------------------------------

rst tied the CMFB control node to its bias and left the output common mode to
device matching, so it drifted to 0.09 V during a long reset. The CMFB now has
no reset switch, and the clocked loop keeps control through rst (clk must run
during reset).

2.2 Output common mode off by 34 mV
-----------------------------------

The CMFB reference replica was a single 1.9 um finger against the sinks'
2 um fingers. The replica now uses the sinks' finger width, and its width was
set to 3.7 um (two fingers) to cancel the PMOS mirror's Vsd difference, which
had left +12 mV at tt and +20 mV at ff_cold.

2.3 PMOS cascode bias collapsed at ss_hot
-----------------------------------------

vcp fell to 0.17 V and left the PMOS sources 0.10 V of Vsd. vcp now comes from
a stacked replica (a half-current source unit in triode under a cascode of
eight times the density).

2.4 Loop gain too low
---------------------

With 0.5 um cascodes the loop gain was 44 dB. NMOS cascodes of 96u/3u and
PMOS cascodes of 32u/2u gave 55 dB at tt but only 45.4 dB at ss_hot (51.9 dB
at the 0 V preset). The NMOS side sets the output resistance (2.4 Mohm against
34 Mohm on the PMOS side), and at 125 C the sink needs about 0.19 V and the
cascode about 0.15 V, more than the low output at the -0.24 V preset
(0.334 V at 1.08 V) leaves. The cascode then sits in triode with a gm/gds of
about 6. Resizing the sinks (up to 176u/4u and 88u/8u), the cascodes and the
cascode bias reached 46.7 dB at best. Each NMOS cascode is now regulated by
its own boost amplifier, a PMOS pair referenced to the sink replica's drain,
because an NMOS common-source booster would lift the fold node by its own
Vgs, too far at ss_cold. The loop gain at ss_hot is 61.4 dB and the OTA draws
58 uA with its boosters.

2.5 Settling too slow at ss_hot
-------------------------------

With a 26 uA tail and 7 uA output branches the step took 450 ns at ss_hot.
The tail is now 28 uA and the branches 8 uA, for 380 ns.

2.6 Input common mode away from vcmi
------------------------------------

Cs1 samples the inputs at their 0.25 V common mode and its input-side plates
returned to vcmi = 0.21·vdd in p2, so the OTA input settled near
2·vcmi - 0.25 V less the switches' charge injection, which is -29 to -36 mV at
1.08 V and +31 mV at ff_cold. Shorting the input-side plates in p2 removes the
common-mode restoration altogether (-38 mV). The plates now return to vcmx,
the mean of the four inputs through four 250 kohm rhigh arms with 3 pF of
decoupling. The arms scale X and Y by the same 3.8%, so B is unchanged, at a
cost of about 0.33 dB of kT/C noise. Arms of 1.5 Mohm slowed the common-mode
recovery after reset to about 15 us, because vcmx is the only common-mode
reference of the sum nodes in p2. A larger vcmx capacitor (12 and 24 pF) did
not help.

2.7 Sum nodes dragged at reset release
--------------------------------------

With rst only shorting the sum nodes together, the output common mode, still
settling when rst fell, dragged the sum nodes about 350 mV through Ci1, and
int1_loop read -41 mV of input common-mode error at ss_hot. rst now ties each
sum node to vcmi, which holds their common mode and still clears the
differential charge on Ci1. A reset switch from the CMFB control node to vbn
was also tried and dropped, because vbn is about 11 mV away from the control
voltage that the OTA needs and the outputs sat at 0.14 V during reset.

2.8 Loop bench errors
---------------------

A Tian probe with the wrong orientation returns the inverse loop gain. The +
terminal is on the feedback side, with the current injected there, which was
checked on an ideal loop first. An ``alter`` with two parameters on one line
dropped the AC phase, so the differential run was in fact common-mode, and
each alter now sets one parameter. Hold inductors of 1e12 H resonated with
the node capacitances between 1 and 100 Hz, and 1e18 H is used. The steady
state had not converged after five cycles (-96 mV input common mode at
ss_hot), so the summing nodes and top plates start from vcmi and the presets
are held for 10 to 16 cycles. With the new reset switches an .ic on the sum
nodes stopped the first time step at ss_hot, so the benches give .nodeset
hints instead. Under mismatch, 2 to 9 of 30 samples still stop at the first
operating point, and int1_loop_gain_mismatch stays on the pending list.

2.9 Noise deck
--------------

ngspice's onoise_total is an rms value, not a power, and a ``save`` line
stops .noise from storing its data. The deck squares the total and has no
save line. An E source with ``vol=`` broke the transient operating point and
was replaced by two linear E sources.

2.10 Subcell pins
-----------------

xschem exited with code 10 because the subcell symbols had every pin inout
against ipin and opin in the schematics. The symbol pin directions now match.

3. Second integrator
====================

3.1 Ratioed mirrors wrong
-------------------------

In these models an NMOS of w = 16u carries 2.6 times the current of w = 8u at
the same bias, so the ratioed mirrors of the first drawing were off, the CMFB
control sat 48 mV from vbn and the output common mode about 50 mV low. Every
mirror of OTA2 is now built from identical unit devices.

3.2 Output common mode jumped between phases
--------------------------------------------

Charge from 1 um wide CMFB switches into 0.1 pF and 0.05 pF capacitors moved
the output common mode by 60 mV between phases. The CMFB capacitors are now
0.3 pF and 0.15 pF, and the switches on the control node are 0.15u/0.5u. That
also balances the control-node leakage at the hot crossing (-17 mV) against
the injection at ff_cold (+16 mV).

3.3 OTA2 gain short at ss_hot
-----------------------------

The sinks ran at Vds near Vdsat and the cascodes had little gain. Longer and
wider unit sinks, two-unit cascodes, a wide-swing cascode bias and
lower-density PMOS sources bought about 2 dB at the ±0.24 V presets. The loop
gain at ss_hot is 43.6 dB (the OTA about 47.6 dB), which no locked row bounds,
and integrator2 settles to 0.1% in 453 ns at ss_hot. The effect on the
modulator is judged by modulator_dc.

3.4 Loop bench operating point
------------------------------

The holds made the operating point fail, and at ss_cold the p2 configuration
converged to a wrong state. The bench starts from a ``uic`` transient with
``.option rshunt=1e12``. ``.ic`` on vcmi and vocm was lost because cap_cmim
keeps its capacitance behind an internal node, so the internal nodes get
``.ic`` too. The input common mode recovers by two thirds a cycle from that
start, so the transient runs for 20 us before the holds. The loop gain read
at 10 Hz was 13 dB under its plateau because of the leakage of the off L = 1 um
switches at the OTA inputs, so it is read at 1 kHz. The control node is held
by a servo on the output common mode through the hold inductor, which a plain
hold of a sampled value cannot do without an open-loop error at DC.

3.5 Unit copies merged
----------------------

integrator2's parallel unit devices are now single instances with m (77 to
39 MOS devices). The loop figures moved by under 0.001 dB and 0.001 degree,
and one int2_loop run took 20 to 30% less CPU.

3.6 Loop bench on the bias cell
-------------------------------

The bench first pulled the floating plates and the outputs to vcmi and vocm
through 1 mS at t = 0. The output current then flowed into the divider, so
vocm and vcmi started about 40 mV and 20 mV high and settled over several
microseconds, and the output common mode read 21 mV at ss_cold. Each start
tie now returns to ground and sets its node without loading the reference.
The sum nodes of ffsum are held in p2 only, because ffsum drives them to vcmi
in p1, whose DC value lacks the clocked load and made the holds carry 5.4 nA.
A preset read in the cycle in which x1 changes moved the sum nodes by 58 mV,
so each preset is read one cycle before the next x1 step. The output holds
carry up to 2.8 nA at ss_hot, because the CMFB refresh capacitors move vbn by
about 50 uV between the clocked and the static state.

4. Bias
=======

4.1 Divider ratio 0.177
-----------------------

The rhigh bodies were on a floating net, and the divider gave 0.177·vdd
instead of 0.21·vdd. Every resistor body is now tied to vss.

4.2 Output mirror ratio 4.9
---------------------------

The beta multiplier ran in weak inversion with 4u/2u devices, and the drain
voltage difference of the output mirror gave 4.9 times instead of 4. The core
now runs in moderate inversion with 1.5u/4u units, and the rppd length sets
10 uA at tt.

4.3 Bias current spread
-----------------------

The beta multiplier holds gm roughly constant, not current. ibias1 runs from
6.0 uA (ss_cold) to 11.4 uA (ss_hot) over the corners and up to 15.2 uA at the
ss, 125 C crossing with bcs resistors, and the bias cell draws 26.7 uA at
ss_hot against its 25 uA budget at typical. Every block bench now takes its
bias from the bias cell, so the spread is in every block figure (see 6.1).

5. Whole modulator
==================

5.1 Simulation time
-------------------

A 20-cycle slice after a 4-cycle reset took 121 s at tt, so modulator_dc
(584 cycles) takes about 50 minutes a corner. Loosening reltol to 1e-3 halved
the iterations but moved the first integrator's steps by 5%, because charge is
not conserved to that tolerance, so the benches keep reltol = 1e-4 and carry
``minutes`` instead.

5.2 No operating point at ff_cold
---------------------------------

modulator_dc stopped at its first time point at ff_cold (timestep too small),
because the comparator latch and the floating sum nodes leave the operating
point without a path to ground. More gmin and source steps did not help. The
supply of modulator_dc now ramps up in 100 ns from 0 V, which needs no
operating point of the running circuit. The bias starts within 1 us of the
ramp at ff_cold, and vcmi and vocm settle within the 32 settling cycles.

5.3 Time step ran down mid-run
------------------------------

modulator_dc stopped with a time step of 1e-18 s at 111.5 us at ss_hot and at
153.5 us at tt with the supply up from the start, and at 13 us at ss_cold
after the ramp. The sum nodes float in the gap between the
phases, and the step control took steps of up to 1 us just before the fast
internal edges. More Newton iterations a point (itl4 = 100) did not help. A
1e12 ohm shunt on every node, or a 10 ns step limit, each carried the ss_cold
run past the failure, and the deck now has both.

6. Chip's own bias and the chopper
==================================

Every figure in this section comes from the schematic netlists with their
estimated wire loads, run with ``signoff sim`` unless a run is said to be by
hand.

6.1 Settling too slow on the bias cell
--------------------------------------

With ibias1 from the bias cell (6.0 uA at ss_cold) the first integrator
settled in 475 ns at ss_cold, against 342 ns on the old 10 uA bench source.
The waveform showed a clean exponential tail, and the boost amplifiers ran on
0.3 uA there, so their doublet set the tail. Six reference units (1.67 times
every current) gave 343 ns at ss_cold, but the loop gain at ss_hot fell to
46 dB at the ±0.24 V presets, because the sink and cascode then need more than
the 0.327 V that the low output leaves at 1.08 V. Raising only the booster
tails gave 332 ns (three units), 369 ns (four) and 397 ns (eight) at ss_cold,
with 353 ns at ss_hot. The OTA now has eight reference units (1.25 times the
first cut's currents) and four-unit booster tails (2.5 uA each at tt), which
gave 325 ns at ss_cold, 316 ns at ss_hot and 59.6 dB of loop gain at ss_hot.

6.2 Operating point of the block benches
----------------------------------------

With the switches open at t = 0, the first operating point failed at every
corner and ngspice fell back to a transient one, which started the bias
cell, vcmi and vocm from a wrong state. A 1e10 ohm shunt on every node gives
each a DC path (rshunt adds no noise in .noise). The switched-capacitor CMFB
control nodes then settled near ground and started both OTAs at a rail, and
the output common mode dragged the sum nodes by up to 340 mV after reset.
For the operating point alone, a bench current now sets each control node so
that its output common mode is near vocm, and p1 and p1d start high, so the
sampling and CMFB capacitors are connected at t = 0.

6.3 Hold elements stopped the transient
---------------------------------------

The hold of a charge-held node is an inductor and a resistor to a source.
With 1e18 H in the transient the first time step failed, with 1 H and
1e15 ohm the step collapsed at the hold's inner node, and with 1 H or 1e6 H
and 1e12 ohm it collapsed at ff_cold and at ss_cold. With 1e12 H the CMFB
control node jumped by 1 V at t = 0 at tt and OTA1 railed. The holds are now
1e9 H and 1e12 ohm in the transient and become 1e18 H and 1 ohm for the
static runs.

6.4 Loop bench read a failed operating point
--------------------------------------------

The first cut's int1_loop printed the hold error through 1 ohm, which cannot
fail, and at ss_cold its static operating point sat 310 mV from the held
state. The bench now prints the DC current of every closed hold and the
largest step of the unheld inner nodes (tail, cascode sources, gates, boost
outputs, Cs1 plates) against the periodic state, with rows on both. The sum
nodes of ffsum are driven to vcmi in p1, so they are held in p2 only, and
the comparator latch is held because it is bistable in reset.

6.5 Noise referral
------------------

A static phase leaves the sum nodes floating, so below a few kHz the
gate-current noise of every device on them integrates as 1/f^2. At 1 Hz and
tt the gate noise of one p2 switch reached the output at about 30 times the
amplitude of OTA1's own flicker noise, so the old deck's 1 Hz figure was an
upper bound only. int1_noise now reads each
device's flicker at 10 kHz and carries it down as 1/f, and refers the noise
across Cs1 one for one to X or Y, because that charge is what a sample
leaves behind. Referring the x1 noise through Cs1/Ci1 instead counted the
wideband noise of the later stages and gave 20 times too much.

6.6 Whole circuit stops at a clock edge
---------------------------------------

With ch and chb from clkgen toggling OTA1's chopper, modulator_tt at tt
stopped on a time step too small at a p2 edge, at 163 us with the first
drawing of the chopper and at 21 to 46 us after later changes. A 5 ns step
limit, a 1e10 ohm or no node shunt, the trapezoidal method, and
make-before-break at both choppers each still stopped between 19 and 46 us.
With the chopper held in one state, a run of 80 us at tt went through, but
in the clean-clone run with the chopper held modulator_tt stopped at 84.5 us
and seven of the eight modulator_dc halves stopped between 11 and 198 us
(only B = +0.5 at tt ran through). So the chopper is not the only cause. The first
cut ran through before the chopper, the divide-by-two stage, the larger
comparator pair and the OTA1 current change, and the cause is not found
yet. The top cell keeps the chopper running, and the three whole-circuit
rows stand on the pending list.

6.7 Output chopper left the fold nodes floating
-----------------------------------------------

clkgen keeps ch and chb both low for the whole gap of about 7 ns, so the
output chopper left each fold node with the input-pair and sink currents and
no path, about 0.8 V of swing on 0.2 pF. The output switches are now driven
by inverters of the opposite phase, so they all conduct in the gap and open
only when the other pair has closed.

6.8 Sample ratio with the chopper
---------------------------------

int1_sample measured X steps 0.5% (tt) and 0.8% (ff_cold) larger than Y
steps against the -0.0005 of a static chopper, with no drift when X = 0.
Pairing each step over both chopper states and subtracting the input-free
drift did not change it. The cause is not found yet, and the row stands on
the pending list.

6.9 First time step of the block benches
----------------------------------------

Block benches that start from a converged operating point still stopped at
their first time step in some corners and mismatch samples ("timestep too
small, initial timepoint"), and the corner that failed moved with the first
step (0.5, 1, 2 or 3 ns), the node shunt and the bench's helper currents.
Three changes removed the failures that were seen: the CMFB helper currents
turn off at 21 ns instead of 1 ns, the comparator starts in reset for 4 ns
instead of evaluating equal inputs, and its latch has a start state. The
first step is 1 ns in int1_loop and 2 ns elsewhere. The cause was not
pinned down, so a new corner or sample can still meet it.

6.10 Noise bench compared device names as vectors
-------------------------------------------------

int1_noise skipped the chopped devices with ``if $device ne xmp1``, which
ngspice reads as a vector expression. Every comparison failed with an error,
so no device's flicker was counted as left by the chopper, the chopped total
read 7.0e-11 V^2 at tt, and signoff voided the runs for the errors. The bench
now sums separate lists of the chopped and the other devices. The chopped
total is 1.39e-10 V^2 at tt and 1.88e-10 V^2 at ss_hot, above the project's
1.6e-10 V^2, and the PMOS output sources and the boost amplifiers' pairs set
most of it.

6.11 Chopper swapped the OTA gates during the load's kick
---------------------------------------------------------

With X = 0 sampled after a preset of 0.231 V, int1_sample's x1 rose by about
0.2 mV a cycle at tt with the chopper running and fell by 0.02 mV with it
held. The chopper changed state 1 to 4 ns after p2d fell, when ffsum's p2d
switches had just kicked x1 and the sum nodes still carried about 1.2 mV of
it. The input chopper then carried the charge of the input pair's gates,
held at that difference, to the opposite sum nodes, an error that follows
x1. With the bench's chopper edges moved to 1100 to 1490 ns the ratio error
was -0.0011 to -0.0008, at 1502 ns +0.0059 and at 1506 ns +0.0158. MS1 and
MS2 at 3u/0.5u left it at +0.0053, and a 0.75 um input pair gave +0.0038.

Four 5u/0.13u switches (MIS1 to MIS4) now join the sum nodes to the OTA
inputs in p1 and in p2 only, so the gates are cut off when p2 falls, before
p2d, and are swapped holding the settled end of p2. This was the second
attempt at int1_sample_ratio (the first is in 6.8). The ratio error is
-0.0009 at tt, -0.0015 at ss_hot, -0.0006 at ss_cold and -0.0010 at
ff_cold (runs build/signoff/f_int1_sample_CORNER).

6.12 Loop bench read the input common mode during start-up
----------------------------------------------------------

int1_loop reads its operating points 3 to 12 cycles after rst falls. Run for
40 us with X = 0, the first cut settled at -13.8 mV (p1) and +10.0 mV (p2) at
ff_cold and at -4.6 and +5.5 mV at ss_hot, so the 23 mV read at ss_hot came
from the start. At the operating point the bench's helper left the output
common mode 28 mV (ss_hot) to 44 mV (ff_cold) above vocm, because 10 nA/V
did not hold cmc against the switch leakage at 125 C and vocm is not the
periodic value. The CMFB took about five cycles to settle, and Ci1 carried
the drift to the sum nodes, whose common mode recovers only through Cs1 and
vcmx over about ten cycles. The 1u/1u CMFB switches on cmc also stepped the
output common mode by 21 mV between p1 and p2 at ff_cold.

MS1, MS3, MS5 and MS7 of the CMFB are now 0.15u/0.5u, which cut that step to
about 4 mV and left the periodic input common mode at +2.6 to +3.4 mV in p1
and +5.5 to +10 mV in p2 at every corner. OTA1's start current now sets the
voltage across the sense capacitors to vocm - vbn with 100 nA/V. At 1 uA/V
the ss_cold operating point failed. This was the second attempt at
int1_loop_opp_in_cm (the first was the bench start state). The figure is
7.3 mV at tt, 4.6 mV at ss_hot, 5.1 mV at ss_cold and 11.0 mV at ff_cold
(runs build/signoff/f_int1_loop_CORNER, and c_int1_loop_ss_cold).

6.13 Flicker left by the chopper
--------------------------------

At ss_hot the first cut left 1.05e-10 V^2 of flicker outside the chopper,
of which the PMOS output sources MPS1 and MPS2 gave 6.7e-11, the boost
amplifiers' input pairs 2.8e-11 and their mirrors 1.0e-11, and the sampled
noise added 7.9e-11. MPS1 and MPS2 are now 16 units of 4u/4u each instead of
8 units of 4u/2u, the same W/L in four times the area. This was the first
attempt at int1_noise_chopped. The chopped estimate is 1.41e-10 V^2 at
ss_hot, 1.08e-10 at tt, 8.2e-11 at ss_cold and 8.6e-11 at ff_cold (runs
build/signoff/e_int1_noise_CORNER).

With the new sources, int1_noise stopped at its first time step at ss_hot
with a 2 ns print step, and also with a 5 ns or 20 ns step limit. With 1 ns
or 3 ns it ran, and the bench now uses 1 ns.

6.14 First time step, still open
--------------------------------

In the runs that stopped at their first time step during this work, the
operating point had left the comparator's output latch (q and qb) at its
metastable point, 0.584 V on both at ss_hot, despite the bench's .nodeset,
after ngspice had fallen back to gmin stepping. An .ic on q and qb stopped
at the first step instead. A separate 100 ohm driver for each load on p1,
10 ohm for rp1, or 0.1 fF on every node (cshunt) each let one stopped run
through, while cshunt stopped int1_noise at tt and ss_cold and int1_loop at
ss_cold on other nodes (the E source of the noise deck and an internal node
of the bias cell's rppd). The cause is not found, and int1_loop_gain_mismatch
was not rerun.

6.15 Whole circuit still stops at clock edges
---------------------------------------------

The stops of 6.6, 6.9 and 6.14 name rst, clk or p1. ngspice names the first
node in its list that fails the convergence test, and the pins come first
in the list, so the name does not point at the cause. These whole-circuit
runs were made by hand with ngspice, on the schematic, from signoff's run
folder of modulator_tt or modulator_dc with one change each, before the
OTA1 changes of 6.11 to 6.13 unless noted. Their scratch folders were not
kept. The table gives where each run ended.

| Run                                                     | Result                            |
|---------------------------------------------------------|-----------------------------------|
| modulator_tt, tt, first clkgen divider                  | stopped at 45.5 us (rst)          |
| the same, rst through 1 mohm instead of 100 ohm         | ran through, error +0.000242      |
| 100 fF on rst and 20 fF on clk, tt                      | stopped at 158 us (clk)           |
| the same with 1 kohm drivers and a 50 ns step limit     | stopped at 11 us (clk)            |
| 1 pF on both pins, tt                                   | ran through, error +0.000242, 125.1 uW |
| 1 pF on both pins, modulator_dc ss_cold B = +0.5        | stopped at 0.513 us (rst)         |
| the same with pivrel = 0.1 (OTA1 of 6.11 to 6.13)       | running after 14 CPU min, ended   |
| pivrel = 0.1, modulator_dc tt B = -0.5                  | stopped at 50.0 us (clk)          |
| pivrel = 0.1, modulator_dc ss_cold B = -0.5             | stopped at 64.5 us (rst)          |
| pivrel = 0.1 and KLU, tt B = -0.5                       | stopped at 66.0 us (clk)          |
| pivrel = 0.1 and KLU, ss_cold B = -0.5                  | stopped at 178 us (clk)           |
| pivrel = 0.1, modulator_tt, tt                          | stopped at 264 us (rst)           |

In the clean-clone run on commit 887de86, with the default pivots and the
OTA1 of 6.11 to 6.13, all eight modulator_dc halves ran through and
modulator_tt stopped at 134 us (clk).

The ss_cold case at 0.513 us stopped every time it was run. pivtol = 1e-20
stopped there too, while pivrel = 0.1, KLU and trtol = 1 each went past it,
and int1_noise at ss_hot with a 2 ns first step stopped at its first time
step with the default and ran with pivrel = 0.1 (1.406e-10 V^2, as with the
1 ns step). In int1_loop's 60 mismatch samples with pivrel = 0.1, three still
stopped before the loop was measured. So the solver's pivoting moves the
stops but does not remove them, and pivrel stays at its default. The cause
is still open, and each stop comes within a few nanoseconds of a clock edge.
trtol = 1 was not taken either, because it nearly doubles the time points.
The top cell keeps the estimated wiring of rst (100 fF) and clk (20 fF), and
the whole-circuit benches drive each pin through 100 ohm with 1 pF of pad
and chip wiring (benches/include/pins.inc), the set-up of the run that went
through at tt.

6.16 Settling samples stopped at the operating point
----------------------------------------------------

In the clean-clone run on commit 887de86, after the OTA1 changes of 6.11 to
6.13, two of int1_settle's 60 mismatch samples (ss_cold samples 9 and 19)
stopped at the transient's operating point with a time step too small, so
int1_settling_mismatch was not measured in them. The other 58 settled in
349.8 ns or less. All 60 had run on the design before those changes. The
cause is taken to be the same as that of the loop bench's first-step stops
(6.9 and 6.14), which is not found, so the row stands on the pending list.

6.17 A stop reproduced and read
-------------------------------

The stop of 7.3 at ss_cold_bcs (schematic, commit 3fa699e) was run again by
hand with ngspice from signoff's run.sp with every node saved, and it stopped at the same time (12.0088 us) with
the same message (clk). In the last accepted points the step grew from 20 ps
to 1.2 ns as the edges after the fall of clk died out, and the only node
moving fast was g1, the RC node of the p1d delay line in clkgen (rppd
resistor XR2 into cap_cmim XC2), rising through the threshold of the
inverter x10 (0.43 to 0.54 V in the last step). ngspice reduces a failed
step by 8 and stops when a step at the minimum (here 1e-19 s) fails too. At
such a step every capacitor pins its node, so the stop is a Newton
iteration that cannot converge at a fixed time, not a truncation error.
The same four RC nodes of clkgen (r1, g1, r2, g2) were the ones that held up
comparator_decide's operating point (9.1). This points at the delay lines'
resistors, which the kit models with the r3_cmc model, but no run has shown
it, and the delay lines were not changed.

7. Crossings
============

7.1 First crossing runs
-----------------------

``make -j8 crossings`` was run once on the final schematic. The crossings are
ff at 1.08 V and 125 C (ff_hot_low), ss at 1.08 V and 125 C with bcs
resistors (ss_hot_bcs_res), ss at 1.08 V and -40 C with bcs passives
(ss_cold_bcs), and ff at 1.32 V and -40 C with wcs passives (ff_cold_wcs).
The table gives the block figures that the locked and project rows bound.

| Figure                        | ff_hot_low | ss_hot_bcs_res | ss_cold_bcs | ff_cold_wcs |
|-------------------------------|------------|----------------|-------------|-------------|
| int1_settle.t_ns              | 250.3      | 275.4          | 206.9       | 275.7       |
| int2_loop.pm_deg              | 82.2       | 84.5           | 82.8        | 82.6        |
| int2_loop.cmfb_pm_deg         | 70.8       | 68.8           | 69.3        | 70.2        |
| int2_loop.out_cm_err_mv       | -17.3      | -2.8           | 12.1        | 17.1        |
| int2_loop.hold_current_na     | 1.45       | 1.56           | 0.56        | 0.99        |
| bias_start.t_us               | 7.97       | 8.36           | 8.71        | 8.40        |

Every figure with a row is met except at ff_cold_wcs, where the
comparator_decide run found no edge of ch or chb after reset, so the
divide-by-two stage of clkgen did not toggle there, and the offset search
found no crossing either. That case is mended in 7.2. integrator2's loop gain, which no row bounds, falls to
41.7 dB at both hot crossings, and its settling reaches 406 ns at
ss_hot_bcs_res. int1_loop was not run at the crossings, because int1_settle
is integrator1's shortest bench.

The whole-circuit run (modulator_tt) stopped on a time step too small at
203 us at ss_cold_bcs, as at the locked corners (section 6.6). At the other
three crossings it was still running after 36 CPU minutes when the runs had
to be ended, so no figure of it is recorded.

7.2 Divider lost its state at ff_cold_wcs
-----------------------------------------

The first divide-by-two stage held its state in a NOR and inverter pair
(x18, x19), wrote it in the gap through NMOS stacks against that pair, and
kept its sample on last and lastb, which were held by charge outside p2. At
ff_cold_wcs the pair changed state in p1 of the fifth cycle, 1.4 to 1.8 ns
before p2 rose, and the bench found no edge after it. In that step no switch
of the stage was on at either end, and none of its inputs moved, so a real
circuit could not have flipped there. The flip is taken to be the Newton
solution landing in the other state of the latch. The same deck, run by hand
from signoff's run.sp with step limits of 50, 20, 10, 5, 3 and 2 ns, failed
at every limit, and with trtol = 1 it passed. The stage alone, with the
bench's phase loads, toggled at this crossing.

The stage is now a static master-slave flip-flop of transmission gates and
inverters. The master is open in p2 and holds togb, and the slave takes the
master's output in the gap, so ch and chb still change only in the gap and
rst still sets tog. Every latch node is driven by an inverter or gate in
every phase, and none is held by charge. The switches load p2 and a2b with
the same gate width as before. The stage has 20 devices against 14, because
the gap needs its complement (x22). A first version with clocked inverters
also passed at ff_cold_wcs, but it had 24 devices and eight stack nodes that
float while their data device is off, so it was dropped. The flip-flop
passed the hand-run deck at ff_cold_wcs with step limits of 50, 10 and 3 ns,
and when the master opens, togb moves by at most 82 mV and ch by 0.8 mV.

comparator_decide gave the following figures with the flip-flop, from
``signoff sim signoff/aucratio.toml comparator_decide --corner
tt,ss_hot,ss_cold,ff_cold --samples 0`` and from
``make build/crossings/comparator_decide.C.log`` at each crossing C.

| Corner         | chopper_errors | chopper_nonoverlap_ns | chopper_delay_ns | decide_margin_ns | clkgen_uw |
|----------------|----------------|-----------------------|------------------|------------------|-----------|
| tt             | 0              | 7.158                 | 0.481            | 6.03             | 4.74      |
| ss_hot         | 0              | 9.076                 | 0.796            | 7.42             | 3.82      |
| ss_cold        | 0              | 9.498                 | 0.916            | 7.44             | 3.62      |
| ff_cold        | 0              | 5.732                 | 0.301            | 4.91             | 6.10      |
| ff_hot_low     | 0              | 7.524                 | 0.432            | 6.30             | 4.90      |
| ss_hot_bcs_res | 0              | 7.563                 | 0.793            | 6.08             | 3.78      |
| ss_cold_bcs    | 0              | 6.761                 | 0.917            | 5.03             | 3.47      |
| ff_cold_wcs    | 0              | 8.271                 | 0.300            | 7.21             | 6.68      |

At tt the old stage gave 7.160 ns of non-overlap and 4.76 uW in the same
deck, so the timing and the power are unchanged.

7.3 Crossing runs on commit 3fa699e
-----------------------------------

``make -k -j4 crossings`` and ``make powerup`` were run once more, on commit
3fa699e, after the OTA1 changes of 6.11 to 6.13, the clkgen flip-flop of 7.2
and the 1 pF pins. integrator1 was still simulated there as its schematic
with estimated wire loads. Every block bench met its rows at the four
crossings.

| Figure                        | ff_hot_low | ss_hot_bcs_res | ss_cold_bcs | ff_cold_wcs |
|-------------------------------|------------|----------------|-------------|-------------|
| int1_settle.t_ns              | 246.8      | 274.6          | 204.7       | 265.8       |
| int2_loop.pm_deg              | 82.2       | 84.5           | 82.8        | 82.6        |
| int2_loop.cmfb_pm_deg         | 70.8       | 68.8           | 69.3        | 70.2        |
| bias_start.t_us               | 7.97       | 8.36           | 8.71        | 8.40        |
| comparator_decide.latch_errors | 0         | 0              | 0           | 0           |
| comparator_decide.chopper_errors | 0       | 0              | 0           | 0           |
| comparator_decide.decide_margin_ns | 6.30  | 6.08           | 5.03        | 7.21        |

integrator2's loop gain, which no row bounds, was 41.7 dB at both hot
crossings, and its settling 405.6 ns at ss_hot_bcs_res, as in 7.1.

The whole circuit failed again. modulator_tt stopped on a time step too
small at 12.0088 us at ss_cold_bcs (section 6.17). The power-up run
stopped at 38.0 us at ss_cold, in its first sample, while rst was still
high. The three other crossings and the second power-up sample were ended
after about 17 and 21 CPU minutes, unfinished, when the cores were needed
for the runs on the extracted integrator1 (8.16), so no whole-circuit figure
stands at a crossing and the power-up row is not measured.

8. Layout of integrator1
========================

The figures in this section come from ``make layout`` and from
``signoff run`` with ``--only drc,lvs,pex`` on a trial configuration whose
schematic is build/netlist/integrator1.spice without its CB and CW lines.
Sections 8.1 to 8.4 were run on the layout of commit d25eec1, the first cut.
Sections 8.5 to 8.11 were run on the second floorplan (commit 1eaf6cf),
sections 8.12 and 8.13 on the mirrored floorplan (commit 6098599), and
section 8.14 on the layout of commit b43a3f0, which integrator1_layout.png
shows.

8.1 Resistor ends missed by the Metal3 drops
--------------------------------------------

Magic places a generated rhigh cell by its lower left corner, not by its
centre, so the first drops to xp, xn, yp, yn and vcmx landed 88 um from the
resistor ends and LVS found four open ends. The script now works out each
end from the cell's length.

8.2 vcmx capacitor 5% small
---------------------------

The 45 um capacitor is drawn as four quarters, because TopMetal1 over one
45 um plate would need slots (Slt.c). Tcl halved the integer 45 to 22, and
LVS read 1936 um2 against 2025 um2. The half is now taken in floating point.

8.3 TopMetal1 too close to the vcmx capacitor
---------------------------------------------

The TopMetal1 landing of the vcmx top plate sat 0.1 um from the quarters'
MIM, which KLayout's deck flagged under MIM.e and TM1.b. The landings of the
feedback capacitors now sit 53 um right of the column's edge.

8.4 Wiring capacitance of the unit array
----------------------------------------

Magic finds 5134 fF of wiring in all, and much of it is between the plate
nets, because each row of the unit array carries all four TopMetal2 top
lines over every unit and all four Metal4 bottom lines under every plate.
The net totals are given in the table below.

| net   | extracted (fF) | estimated load in the schematic (fF) |
|-------|----------------|--------------------------------------|
| sump  | 368            | 30                                   |
| sumn  | 400            | 30                                   |
| tp    | 335            | 20                                   |
| tn    | 309            | 20                                   |
| ap    | 419            | 60                                   |
| an    | 427            | 60                                   |
| fp    | 578            | 150                                  |
| fn    | 578            | 150                                  |
| op    | 90             | 50                                   |
| on    | 106            | 50                                   |

The largest parts are sump to sumn (148 fF), tp to sumn (123 fF), tp to tn
(110 fF) and fp to fn (185 fF). The drawn integrator has not yet been
simulated with this netlist.

8.5 Second floorplan
--------------------

The unit array is now 14 columns by 2 rows, placed below the NMOS line and
surrounded by one ring of dummy units whose plates are both tied to vss.
Ci1P and Cs1P fill the left half and Ci1N and Cs1N the mirrored right half.
Each half repeats the column order P P p P p P P in both rows, so Cs1 and
Ci1 of one side share their centroid. Top plates are joined in TopMetal2
over their own units and bottom plates in Metal5 across the gaps. Each net
crosses another net's unit once or twice, in TopMetal2 above it or in
Metal4 below it. Every plate net leaves from its inner unit in the upper
row, climbs in Metal3 under the dummy row and jogs in Metal4 to a rail of
its switch.

The plate-net switches are mirrored about the array's centre line (MSC, MX,
MS and MCI on each side, with MR, MT, MRI and MRO in the middle). In the
band the plate nets are separated by empty tracks and kept away from the
clock tracks, and the stubs of sump, sumn, tp and tn keep 1.5 um from other
stubs. Ports are labelled at the near end of their own tracks. The vcmx
resistors are turned to lie along the band, and the feedback and vcmx
capacitors are placed beside the PMOS line.

The cell measures 616.5 um by 301.1 um. KLayout's DRC is clean and LVS
matches. The extracted wiring capacitance of the plate nets is given in the
table below, against the first cut.

| net   | first cut (fF) | second floorplan (fF) | estimated load in the schematic (fF) |
|-------|----------------|-----------------------|--------------------------------------|
| sump  | 368            | 95                    | 30                                   |
| sumn  | 400            | 95                    | 30                                   |
| tp    | 335            | 58                    | 20                                   |
| tn    | 309            | 58                    | 20                                   |
| ap    | 419            | 100                   | 60                                   |
| an    | 427            | 107                   | 60                                   |
| fp    | 578            | 167                   | 150                                  |
| fn    | 578            | 169                   | 150                                  |
| op    | 90             | 61                    | 50                                   |
| on    | 106            | 63                    | 50                                   |

Magic's extraction rules give every MIM edge 40 aF/um to the substrate, and
the figures show it on the top plate's net. The ten Ci1 units carry 1265 um
of edge (51 fF on each sum node) and the four Cs1 units 506 um (20 fF on tp
and tn). The Metal5 bottom plates add about 7.1 aF/um2 and 27.5 aF/um to the
substrate (about 115 fF on fp and 45 fF on ap), and the TopMetal1 edge over
the Metal5 border of every unit adds 16 fF between each sum node and its
bottom plate. These parts are set by the unit size and count, not by the
wiring, so a sum node can't come below about 70 fF with this unit.

8.6 Via4 cuts missing in one row
--------------------------------

LVS first found Cs1P and Cs1N split in two, because the Metal4 crossing of
ap and an in the upper row had no Via4 in the GDS. The via boxes were
rounded to 0.195 um, and Magic writes no cut into a contact that is too
small. Square shapes now snap their centre to the grid before the size is
added.

8.7 vcmx capacitor bottom plate open
------------------------------------

The Metal5 tab of the vcmx capacitor sat at the centre of the four quarters,
in the gap between them, and LVS found port vss short of one bottom plate.
The tab is now placed under the lower left quarter.

8.8 Via3 too close at the sum-node jog
--------------------------------------

The sump exit and its rail lay 0.145 um apart, so the jog drew two Via3
cuts closer than V3.b allows. Risers closer than 0.3 um overlap in Metal3
and now get no jog.

8.9 Wider stub spacing for ap and an
------------------------------------

The 1.5 um stub spacing was also tried for ap and an, but the stub of ap at
MR found no room within 2.2 um of its rail. ap and an keep the normal
spacing.

8.10 Settling on the extracted netlist
--------------------------------------

int1_settle was run at tt with ``signoff sim`` on a trial configuration in
which integrator1 is the extracted layout of section 8.5 and the other cells
are schematics. It reached 200.2 ns against the 400 ns limit, where the same
bench on the schematic with its estimated loads reached 245.8 ns. Section
8.11 gives the cause.

8.11 Settling compared device by device
---------------------------------------

The extracted netlist of section 8.5 was compared with the schematic device
by device. Once parallel fingers are summed, every device has the width,
length and count of the schematic, and no device is missing or shorted. The
layout adds eight NMOS and four PMOS dummies whose terminals all sit on vss
or on the tail. The input pair is drawn in 5 um fingers (10 um in the
schematic) and the sinks in 1 um fingers (2 um). The extraction writes each
finger as a device with its own junction areas and pre_layout = 0, while the
kit's subcircuit computes the schematic's junctions from ng. Summed on each
net, the junctions agree closely on the fold nodes (40.4 um2 in the
schematic against 40.0 um2 on xota_xa) and are smaller in the layout on the
shared nets (38.1 um2 against 22.4 um2 on the tail).

Each difference was then changed on its own. The runs used the deck of the
int1_settle run at tt, run by hand in ngspice with the integrator1 netlist
edited, and their figures are given in the table below.

| integrator1 netlist                                         | cycle 4 (ns) | cycle 7 (ns) |
|-------------------------------------------------------------|--------------|--------------|
| schematic (``signoff sim``)                                 | 245.8        | 235.1        |
| schematic, pre_layout = 0 on every device                   | 248.5        | 238.9        |
| schematic, sinks in 1 um fingers                            | 245.7        | 235.0        |
| schematic, input pair in 5 um fingers                       | 244.8        | 234.0        |
| schematic, extracted wiring of 17 OTA nets added to vss     | 220.6        | 228.7        |
| extracted (``signoff sim``)                                 | 200.2        | 137.6        |
| extracted, pre_layout = 1                                   | 151.8        | 176.2        |
| extracted, xota_xa to xota_xb coupling removed              | 203.9        | 161.0        |
| extracted, on to xota_xa coupling removed                   | 191.2        | 137.5        |
| extracted, wiring of the booster nets removed               | 236.5        | 221.7        |
| extracted, wiring of xa, xb, sa, sb, ya and yb removed      | 230.8        | 212.8        |
| extracted, wiring of every OTA net removed                  | 239.3        | 226.5        |
| extracted, schematic loads in place of all wiring           | 238.3        | 225.4        |

The two netlists slew at rates within 10% of each other. After the slew the schematic
keeps a slow part with a time constant of about 30 ns, still 12% of the step
100 ns into p2, and its last crossing of the 0.1% band sets the figure. The
size and sign of this part depend on the capacitance of the OTA's inner
nets (fold nodes, cascode sources and booster nodes), which carry 30 fF to
240 fF of wiring in the layout. The schematic has no estimated load on any of
them, because its loads sit on the plate nets and outputs only. In the
extracted netlist the slow part nearly cancels, so it enters the band sooner.
Without the OTA's wiring, the extracted devices settle in 239.3 ns, close to
the schematic.

The extraction is therefore correct, and the junction estimate of the
schematic is not the cause. The schematic lacks estimated loads on the OTA's
inner nets, and integrator1.sch was left unchanged. Because the slow part is
near cancellation in the layout, the extracted figure moves by tens of
nanoseconds with a few femtofarads (137.6 ns to 203.9 ns in the table).

8.12 Mirrored OTA and bias rows
-------------------------------

The OTA and bias rows are now mirrored about the centre line of the unit
array. Every pair of rows (MNC1 and MNC2, the output choppers, the booster
mirrors, inputs and tails, MPC1 and MPC2, the two halves of the bias mirror)
is placed at the same distance from the line, with the right row drawn as
the left one with the A and B nets exchanged. The shared bias devices,
inverters and common-mode feedback switches are split evenly between the two
sides. The sink pair is drawn as two blocks of two rows at the ends of the
NMOS line, and the right block is the left one mirrored with xa and xb
exchanged. The input pair is centred on the line, and the rails of xa and xb
change places in its second row, so that each meets the tail rail once. In
the band the paired nets are ordered symmetrically about an empty track
between on and op, and empty tracks keep op and on apart from the fold
nodes.

The cell measures 735.9 um by 286.7 um, because the NMOS line is wider and
the feedback and vcmx capacitors and the resistors now lie beyond the right
edge of the array. KLayout's DRC is clean and LVS matches. The extracted
wiring capacitance is given in the table below.

| net          | second floorplan (fF) | mirrored (fF) |
|--------------|-----------------------|---------------|
| sump, sumn   | 95, 95                | 91, 93        |
| tp, tn       | 58, 58                | 55, 56        |
| ap, an       | 100, 107              | 95, 98        |
| fp, fn       | 167, 169              | 185, 184      |
| op, on       | 61, 63                | 36, 33        |
| xota_xa, xb  | 240, 172              | 204, 201      |
| xota_sa, sb  | 88, 100               | 77, 77        |
| xota_ga, gb  | 92, 86                | 84, 78        |

On the second floorplan, on coupled 20 fF to xota_xa, while op coupled
under 0.1 fF to xota_xb. On the mirrored floorplan the largest remaining differences are
between the gates and the tail (46 fF on ga, 41 fF on gb), where the gate
bars of the input pair lie on opposite sides of its rows, and on op and on
(rst 4.2 fF against 0.2 fF, vdd 1.8 fF against 7.3 fF). fp and fn grew by
16 fF, because their tracks now run further to the feedback capacitors.

int1_settle at tt on the extracted netlist of this floorplan, run with
``signoff sim`` on the trial configuration of section 8.10, reached 222.9 ns
(cycle 4) and 195.1 ns (cycle 7) against the 400 ns limit.

8.13 TopMetal2 strap 1.995 um wide
----------------------------------

After the array moved, KLayout's deck flagged one TopMetal2 strap under
TM2.a, because both ends of a strap were snapped to the grid after the
width was added, and the strap came out 1.995 um wide. The ends are now
snapped first.

8.14 Input switches and the merged schematic
--------------------------------------------

The layout was brought to the schematic of sections 6.11 to 6.13. On each
side, MIS1 and MIS2 (MIS3 and MIS4) form one row of two fingers, 3 um
outside the input chopper MCI, with the sum node on the outer diffusions
and sumpi (sumni) on the shared middle one. sumpi and sumni have no track
in the band. Their rails are joined to the chopper's rail in Metal2 beside
the rows, and the sum node reaches the new row the same way from the rail
of MS. MPS1 and MPS2 left the bias rows and are drawn as two mirrored rows
of 16 fingers of 4u/4u beside MPC1 and MPC2. MS1, MS3, MS5 and MS7 of the
CMFB are 0.15u/0.5u. A finger narrower than a contact gets a 0.3 um
diffusion tab around each contact, and its gates are placed 0.44 um apart
so that the tabs keep 0.07 um from the poly (Gat.d).

The cell measures 740.5 um by 286.7 um. KLayout's DRC is clean and LVS
matches. tests/faults/layout_via.patch was moved to the new lines, and with
it applied LVS finds Cs1P split in two. The extracted wiring capacitance is
given in the table below.

| net          | mirrored (fF) | with input switches (fF) |
|--------------|---------------|--------------------------|
| sump, sumn   | 91, 93        | 91, 92                   |
| sumpi, sumni | no net        | 5, 5                     |
| tp, tn       | 55, 56        | 55, 56                   |
| ap, an       | 95, 98        | 95, 98                   |
| fp, fn       | 185, 184      | 187, 184                 |
| op, on       | 36, 33        | 40, 30                   |
| xota_xa, xb  | 204, 201      | 209, 209                 |
| xota_sa, sb  | 77, 77        | 79, 79                   |
| xota_ga, gb  | 84, 78        | 85, 79                   |
| xota_ya, yb  | 25, 28        | 39, 39                   |
| cmc          | 234           | 236                      |
| vbn          | 101           | 123                      |

ya and yb gained 11 to 14 fF, most of it to vdd along the longer rows of
MPS1 and MPS2. op now couples 6 fF to ya, where on couples 3 fF to yb, and
this difference was not traced.

int1_settle at tt, run with ``signoff sim`` on the trial configuration of
section 8.10, reached 199.1 ns (cycle 4) and 173.8 ns (cycle 7) on the
extracted netlist (run build/signoff/settle_mis) and 241.3 ns and 232.9 ns
on the schematic with its estimated loads (run build/signoff/settle_sch_mis),
against the 400 ns limit.

8.15 Settling row of the drawn block
------------------------------------

With the GDS as integrator1's layout in signoff/integrator1.toml, DRC, LVS,
pex and the planted via fault passed in the clean-clone run on commit
887de86. int1_settle on the extracted integrator1, loaded by the schematics
of integrator2, ffsum and the comparator on the bias cell, settled in 199.1,
318.1, 364.3 and 193.8 ns (tt, ss_hot, ss_cold, ff_cold). signoff still
fails int1_settling_drawn, because those loads have no layout, and the
specification draws integrator1 alone. The row stands on the pending list
with a 'tool:' reason, and no load was hand-copied to get round it.

8.16 Simulation netlist from the project's own extraction
---------------------------------------------------------

signoff/aucratio.toml now simulates integrator1 from its layout. Magic's
flat extraction writes every finger and every unit of a multiplied device as
its own instance, 315 MOS devices against the schematic's 67 instances.
With signoff's flat extraction, a 16 us slice of the whole circuit at tt took
182 s of ngspice user time, against 115 s on the schematic of commit 3fa699e
a few minutes before (both run by hand with ngspice from signoff's deck of
modulator_tt, on a machine shared with other runs). The time points
per cycle were the same (about 640), so the cost is in device evaluations
and matrix size, not in the steps.

``make pex`` therefore extracts the layout with Magic (layout/extract.tcl)
and writes build/layout/integrator1_pex.spice with layout/pex_netlist.py.
Fingers that share all four nets and their size become one instance with m
and averaged junction areas, and devices and capacitors with every terminal
on one net are dropped. This gives 67 MOS instances. The 942 couplings
between signal nets gave the rest of the cost, and the 787 under 1 fF, 0.1 pF
of the 3.4 pF of wiring, are moved to ground at both ends. The same slice
then took 145 s, and KLU on top of it 147 s. Run side by side under the same
load, the schematic took 159 s and this netlist 161 s, so the extracted
integrator1 costs the whole circuit no more than its schematic did. signoff/integrator1.toml takes
the same netlist as its extraction, so its pex check matches it against the
layout (3477 fF of wiring). Section 8.18 gives the runs of aucratio.toml on
it.

The first such netlist kept Magic's generated names for the inner nets, and
int1_loop at tt (``signoff sim`` on the working tree of commit f6d88a1,
extracted) read -999 for every figure, because its probes of OTA1's
inner nodes (v(xdut.xota.tail) and others, which signoff turns into
xdut.xota_tail) found no such vectors. The drawing script now writes the
flattened schematic name of every inner track (xota_tail, xcmfb_bap) to a
side file, which the extraction script labels before it extracts. They are
kept out of the GDS, where every label is read as a pin. layout/pex_netlist.py
then names each merged device after the schematic device that it matches by
model, length, total width and the nets already known, and each match names
the remaining nets on it (sumpi and sumni, for example). All 67 instances and
all nets got schematic names. int1_noise sums the flicker of OTA1's devices
by name, and signoff does not rewrite the names inside its loop, so for the
runs of 8.18 the deck used the flat names (xdut.xota_xmp1). With
aucratio.toml on the schematic it reads the schematic's names again. At tt on this netlist (``signoff sim`` on the
working tree of commit 0faed0a, extracted) int1_loop gave 70.92 dB and 75.58
degrees (86.8 degrees on the schematic in the clean-clone run on commit
887de86), and int1_noise 1.131e-10 V^2 (1.08e-10 on the schematic there).

With fingers merged but every coupling kept (the working tree before commit
f6d88a1, extracted), int1_settle gave 243.8 ns at tt (``signoff sim``)
against 241.3 ns on the schematic in the clean-clone run on commit 887de86,
and integrator1.toml's int1_settle (``signoff run --only spec``) gave 183.3
to 361.5 ns over the four corners against 193.8 to 364.3 ns on signoff's own
flat extraction in that clean-clone run. In the clean-clone run on commit
ab39529, with couplings lumped and names from the schematic, it gave 192.3,
320.2, 368.7 and 196.5 ns.

8.17 Estimated loads and the LVS schematic
------------------------------------------

For the runs of 8.18 the estimated bottom-plate and wiring capacitors of
integrator1 (CB1 to CB4 and CW1 to CW6) and of its CMFB (CW1 to CW3) were
taken out of the schematic, because the extraction carried the wiring. With
aucratio.toml back on the schematic they are in place again, and LVS and the
extraction's naming still read the schematic without them
(build/netlist/integrator1_drawn.spice).

8.18 aucratio.toml on the extracted integrator1
----------------------------------------------

With integrator1's layout key in signoff/aucratio.toml (commit 0faed0a),
every bench that holds integrator1 was run on the extracted netlist of 8.16,
by ``signoff sim`` at the four corners, with the 30 fixed-seed samples of
the mismatch rows at ss_hot and ss_cold. The table compares the nominal
figures with the schematic's from the clean-clone run on commit 887de86.

| Figure                 | tt            | ss_hot        | ss_cold       | ff_cold       |
|------------------------|---------------|---------------|---------------|---------------|
| int1_loop.gain_db      | 70.9 / 70.9   | 59.0 / 58.0   | 76.0 / 76.1   | 72.1 / 72.1   |
| int1_loop.pm_deg       | 75.6 / 86.8   | 63.8 / 82.0   | 78.8 / 89.2   | 76.0 / 83.7   |
| int1_loop.cmfb_pm_deg  | 86.1 / 88.0   | 89.7 / 90.1   | 86.7 / 87.4   | 82.9 / 85.6   |
| int1_settle.t_ns       | 192.3 / 241.3 | 320.2 / 318.6 | 368.7 / 317.7 | 196.5 / 176.5 |

The differential phase margin fell by 8 to 18 degrees with the wiring of
the layout and is 3.8 degrees above its limit at ss_hot. Under mismatch,
int1_loop measured 29 samples at each slow corner (samples 4 at ss_hot and
25 at ss_cold stopped on a time step too small), with at least 56.06 dB at
ss_hot and 75.32 dB at ss_cold. int1_settle settled in 332.2 ns or less in
the 30 samples at ss_hot, but at ss_cold sample 28 took 404.0 ns, over the
400 ns limit, and sample 9 stopped at the operating point as on the
schematic. The drawn block therefore misses int1_settling_mismatch at
ss_cold by 4 ns in one sample, and needs settling margin before the switch.
int1_noise gave 1.131e-10 V^2 at tt. int1_offset, int1_reset, int1_sample,
int2_loop and bias_start on the extracted netlist were ended unfinished, to
leave the cores to the clean-clone run.

The whole circuit behaved differently. modulator_tt ran through at tt with
an error of -0.000484 and 126.7 uW, so dc_code_typical and power would be
met. Of the eight modulator_dc halves, ss_cold and ff_cold ran through with
a difference of 0.999879 at both, but the B = +0.5 half at ss_hot stopped on
a time step too small at 143.0 us and the B = -0.5 half at tt at 240.0 us.
On the schematic all eight halves ran through, and dc_gain_every_corner is
met. A met row must not be lost to the switch, so aucratio.toml stays on
the schematic with its estimated wire loads, and the extraction serves
signoff/integrator1.toml, whose pex check matches it against the layout.
Both the stops (6.15 and 6.17) and the settling margin must be mended
before the switch is made.

9. CPU time of the short block benches
======================================

The figures in this section come from the schematic netlists, run with
``signoff sim`` and, for the iteration counts, by hand with ngspice.

In the clean-clone run, comparator_decide, bias_start and int2_loop took
34.4, 17.5 and 2.8 of the 430 minutes, against a CI budget of 200 CPU
minutes. The notes below cover what was changed in each deck and what was
tried and dropped. Unless a note says otherwise, every figure is from the
schematic at reltol = 1e-4, from
``signoff sim signoff/aucratio.toml BENCH --corner C --samples 0`` of the old
deck (commit d29b9c1) and of the new one.

9.1 Operating point of comparator_decide
----------------------------------------

comparator_decide is unchanged. Its transient runs seven cycles, because
path a decides seven fixed cases and path b takes its seven search steps
beside them, so its length leaves nothing to cut.

At tt, ss_hot and ff_cold its operating point fails both kinds of gmin
stepping and is found by source stepping, after about 2600 iterations (3.7 s
of a 50 s run at tt). The RC nodes of clkgen's delay lines (r1, g1, r2, g2)
cause it. With start values on those four nodes, dynamic gmin stepping
converged in about 220 iterations, every node printed from the operating
point agreed to seven digits at the four corners, and the row figures at the
four corners kept their values (offset_mv moved by one 0.5 mV step of the
search at tt and ss_cold, where the matched comparator decides s = 0 on the
numerical residue of the start). In the 30 mismatch samples at tt, however,
sample 15 stopped on a time step too small at vocm at 3.26 us, while the same
sample without the start values ran through (offset_mv 11.75 mV). The start
values were therefore removed. Start values on both comparator latches did
not help the operating point either.

Two numerical changes were tried at tt and dropped. With reltol = 3e-4 the
run took 2947 time points instead of 4080, but chopper_errors read 9 and
chopper_nonoverlap_ns -0.68 (the divider lost its state, as in 7.2). A 5 ns
print step in place of 1 ns left the number of time points unchanged.

9.2 Length of bias_start
------------------------

ibias1 settles to within 1e-5 of its final value by 11 us at tt, and the run
went on to 35 us. The deck now stops at 24 us and reads the currents over 21
to 24 us. It keeps that run only if the 90% crossing of ibias1 lies before
21 us and the mean of the last cycle is within 0.1% of the mean of the two
cycles before. Otherwise it repeats the transient to 35 us and reads 32 to
35 us as the old deck did, so a start-up between 21 and 30 us gets the old
figure. stop_us prints which run was kept. Both branches were run on a small
deck with a first-order current source, where a 23.2 us crossing was read from
the 35 us run. t_us, i1_ua and i2_ua are unchanged to five digits at the four
corners.

The bench no longer prints vcmi and vocm as fractions of vdd. Behind their
decoupling capacitors they settle far more slowly than the current. At
ss_cold they read 0.2017 and 0.4112 over 21 to 24 us, against 0.2096 and
0.4195 over 32 to 35 us, so a run short enough to save time cannot give their
settled values. No row reads them.

9.3 Preset order of int2_loop
-----------------------------

The presets ran plus, minus and zero, and the swing from +0.24 V to -0.24 V
took four cycles of x1. They now run plus, zero and minus with two x1 cycles
each, and the transient is 18 us long instead of 21 us. Each preset is still
read after two held cycles and one cycle before the next x1 step. The zero
preset is now reached from above, so x2_zero_mv reads -1.42 mV instead of
+0.02 mV at tt. The other figures moved by at most 0.6 mV (out_cm_err_mv at
ff_cold, from 17.49 to 16.93 mV), 0.004 dB and 0.003 degree.

A step limit of 50 ns in place of 10 ns saved 11% of the iterations at tt,
but settle_ns went from 365 to 412 ns and hold_current_na from 1.16 to
0.65 nA, so the limit stays at 10 ns.

9.4 Figures and CPU time
------------------------

The row figures of the old and the new decks of bias_start and int2_loop at
the four corners are given below (old / new). Every row keeps its verdict.

| Figure                             | tt              | ss_hot          | ss_cold         | ff_cold         |
|------------------------------------|-----------------|-----------------|-----------------|-----------------|
| bias_start.t_us                    | 8.3185 / 8.3185 | 8.2381 / 8.2381 | 8.7406 / 8.7406 | 8.3583 / 8.3583 |
| int2_loop.pm_deg                   | 82.544 / 82.543 | 84.337 / 84.335 | 84.370 / 84.369 | 80.975 / 80.972 |
| int2_loop.cmfb_pm_deg              | 70.085 / 70.085 | 70.025 / 70.025 | 69.619 / 69.619 | 69.991 / 69.991 |
| int2_loop.out_cm_err_mv            | 12.07 / 12.09   | -2.56 / -2.56   | 12.40 / 12.30   | 17.49 / 16.93   |
| int2_loop.in_cm_err_mv             | -5.14 / -5.35   | -3.42 / -3.56   | 2.26 / 2.37     | -7.08 / -7.16   |
| int2_loop.inner_err_mv             | 0.057 / 0.057   | 0.014 / 0.013   | 0.045 / 0.045   | 0.074 / 0.074   |
| int2_loop.hold_current_na          | 1.16 / 1.16     | 3.28 / 3.28     | 1.22 / 1.22     | 0.50 / 0.50     |

The machine was shared with other simulations, and the user time of one deck
varied by up to about 25% from run to run. The table below therefore gives
the user time of ``signoff sim`` for the old and the new deck run side by
side, at tt and at the other corner that ran longest in the first runs of
the old decks, with ngspice's iteration count at tt from a run of each deck by
hand.

| Bench      | Corner  | Old deck (s) | New deck (s) | Iterations at tt (old / new) |
|------------|---------|--------------|--------------|------------------------------|
| bias_start | tt      | 186.2        | 104.3        | 75 942 / 48 641              |
| bias_start | ff_cold | 168.9        | 130.3        |                              |
| int2_loop  | tt      | 36.4         | 31.2         | 31 098 / 26 779              |
| int2_loop  | ss_cold | 46.2         | 36.8         |                              |

bias_start kept its 24 us run at every corner (stop_us = 24), and its
accepted time points fell from 14 403 to 9264 at tt. Scaled by the iteration
counts, the four runs of each bench come to about 11 instead of 17.5 minutes
for bias_start and 2.4 instead of 2.8 minutes for int2_loop.
comparator_decide stays at about 34 minutes.

10. Planted faults
==================

The circuit fault (tests/faults/comparator_inputs.patch) swaps the sp and sn
labels on the comparator's input pair, a polarity slip that turns the
loop's feedback positive. It is aimed at comparator_decide, the shortest
bench that sees it. Run on the schematic, at tt, on a patched copy of the working tree before
commit f6d88a1, with
``signoff sim signoff/aucratio.toml comparator_decide --corner tt
--samples 0``, it gave 7 latch errors and a decision margin of -1e9 ns (no
decision in the window), so comparator_latch fails. The layout fault
(tests/faults/layout_via.patch) drops a Via4 of the unit array and is caught
by LVS in signoff/integrator1.toml. The logic fault
(tests/faults/decimator_phase.patch) declares the decimator's phase counter
7 bits wide, so it strobes every 128 clocks and the gain falls by 8, and
decimator_bench then counts 98 failures. In the clean-clone run on commit
ab39529 signoff's faults check caught all three.

11. Decimator
=============

11.1 Input sample folded to a constant
--------------------------------------

The routed decimator first met every flow row (0 route violations, setup
slack 798.5 ns, hold slack 0.18 ns, ``signoff sim`` of decimator_flow while
the decimator was built), but its netlist had dropped bs. Yosys 0.69's
read_verilog -sv turned ``bs_q ? W'(1) : -W'(1)`` into the constant 1,
while Icarus simulated the RTL as meant, so the RTL bench passed too. The
sample is now written as a concatenation of ~bs_q and a 1, and the flow runs
decimator_bench and decimator_reset again on the routed netlist (6_final.v
with the kit's cell models, in Icarus without delays), held by the project
rows decimator_netlist_bench and decimator_netlist_reset. In the clean-clone
run on commit ab39529 both read 0, with a setup slack of 479.50 ns and a hold
slack of 0.1803 ns.

11.2 Flow left running after its driver stopped
-----------------------------------------------

The first driver ran each tool with subprocess.run, so a driver ended from
outside, as by a time-out, would have left make and OpenROAD running. It
now starts each tool in a process group of its own, and ends that group
when it stops or receives SIGTERM.


12. Whole circuit to the end
============================

12.1 Delay lines of clkgen as inverter chains
---------------------------------------------

clkgen's four non-overlap delays are RC lines of an rppd resistor into a
cap_cmim, and each ends in an inverter that sees a ramp of 2.7 or 7.5 ns time
constant. The whole-circuit stops of 6.15 and 6.17 came as such a ramp
crossed an inverter threshold, and at comparator_decide's operating point
the kit's r3_cmc model warned of voltages beyond its vmax on one of them. A
version with no poly resistor in clkgen was drawn in commit 3143b1a. Each RC
line is a
chain of long-channel inverters (clkgen_dly, 0.3/0.9 um NMOS and 1/0.9 um
PMOS, loaded only by the next stage), whose 10 to 90% edges stay under
0.9 ns at every corner, with 0.45 ns a stage at tt and 0.71 ns at ss_hot
(a chain of six stages alone, run by hand with ngspice at each corner).
Three stages make each bottom-plate delay, three and an inverter the p1d
gap, and seven and two inverters the p2d gap. Short-channel inverters end
the gap chains, so the NOR gates see sharp edges. The p1d and p2d drivers are
twice as wide, because those phases clock the chains, and the divider's
master is clocked from a2 in place of p2.

The first version had five, six, five and ten stages. It met every gap row,
but its chains kept the solver at steps of about 35 ps for most of the
first 12 ns after each clk edge, and a 20 us slice of modulator_tt at tt
took 790 accepted points a cycle against 645 with the RC lines, with 134
MOS devices in clkgen against 92. Commit 3143b1a has 118. In
the same slice, run by hand with ngspice, it took 696 points a cycle and
65,742 Newton iterations against 62,789 with the RC lines, and with 287
MOS devices in the whole circuit against 261 that comes to about 1.15
times the device evaluations of the landed circuit.

comparator_decide gave the figures below on the chain version, from
``signoff sim`` of the bench at each corner (schematic, commit 3143b1a,
``--samples 0``). slowest_edge_ns is the figure of 12.2.

| Corner         | t_decide_ns | gap_ns | decide_margin_ns | chopper_nonoverlap_ns | slowest_edge_ns | clkgen_uw |
|----------------|-------------|--------|------------------|-----------------------|-----------------|-----------|
| tt             | 1.211       | 3.736  | 2.525            | 2.759                 | 0.670           | 3.90      |
| ss_hot         | 1.998       | 5.962  | 3.964            | 4.383                 | 0.956           | 3.17      |
| ss_cold        | 2.272       | 4.396  | 2.124            | 2.831                 | 0.827           | 3.12      |
| ff_cold        | 0.764       | 2.550  | 1.786            | 1.917                 | 0.503           | 4.87      |
| ff_hot_low     | 1.183       | 4.660  | 3.478            | 3.699                 | 0.929           | 3.92      |
| ss_hot_bcs_res | 1.998       | 5.962  | 3.964            | 4.383                 | 0.956           | 3.17      |
| ss_cold_bcs    | 2.267       | 4.395  | 2.128            | 2.831                 | 0.826           | 3.12      |
| ff_cold_wcs    | 0.766       | 2.551  | 1.785            | 1.917                 | 0.503           | 4.87      |

latch_errors and chopper_errors were 0 at all eight. The version is not
landed, for the reason in 12.3, and clkgen keeps its RC lines.

12.2 Slowest logic edge
-----------------------

On the chain version comparator_decide prints slowest_edge_ns, the slowest
10 to 90% edge over four cycles on every logic node of clkgen and of the
comparator's latch, with a row of at most 1 ns. The StrongARM's regenerating
outputs and the phases that drive only switch gates (p1, p1x, p1y, ch, chb)
are left out. A first measure counted from the first 10% crossing, and read
partial glitches of the divider's latch nodes (m, mf) as edges of 500 ns. A
second took the last 10% crossing before the 50% one with ngspice's
``rise=last`` between ``from`` and ``to``, which failed with 'out of
interval' on some edges of mf at ss_cold and left 10 ns. The measure now
searches from 3 ns before each 50% crossing, so an edge slower than that
reads at least 3 ns. The row comes to aucratio.toml with the chain version,
and crossings/crossings.toml then needs the same may_fail list for
comparator_decide (middle, edge_start, edge_stop).

12.3 Stop census on the chain version
-------------------------------------

The fifteen whole-circuit runs were made once with the chain version
(schematic, commit 3143b1a): ``signoff sim`` of modulator_tt at tt, of
modulator_dc at the four corners, of modulator_tt at the four crossings from
crossings/crossings.toml, and of modulator_powerup (two samples at ss_cold).
They ran side by side with other simulations, 15 to 20 processes on 8
cores, so the CPU times, read from each process's own counters every 10 s,
run above those of a run alone.

| Run                        | Ended                    | Figure                       | CPU (s) |
|----------------------------|--------------------------|------------------------------|---------|
| modulator_tt, tt           | end, 293 us              | error 0.000000, 125.25 uW    | 1356    |
| modulator_dc, tt           | both halves to the end   | diff 1.000000                | 1367, 1366 |
| modulator_dc, ss_hot       | both halves to the end   | diff 1.000000                | 1318, 1314 |
| modulator_dc, ss_cold      | B = +0.5 to the end, B = -0.5 stopped at 111.5 us | not measured | 1393, 559 |
| modulator_dc, ff_cold      | both halves to the end   | diff 1.000000                | 1429, 1421 |
| modulator_tt, ff_hot_low   | stopped at 41.5 us       | not measured                 | 194     |
| modulator_tt, ss_hot_bcs_res | end                    | error 0.000000, 170.6 uW     | 1294    |
| modulator_tt, ss_cold_bcs  | end                      | error 0.000000, 90.3 uW      | 1391    |
| modulator_tt, ff_cold_wcs  | end                      | error +0.000121, 105.7 uW    | 1433    |
| modulator_powerup, sample 1 | stopped at 121.5 us     | not measured                 | 561     |
| modulator_powerup, sample 2 | end, 330 us             | error -0.000121              | 1494    |

Twelve of the fifteen runs reached their end, about 3,500 clock cycles in
all, and the three stops came after 41, 111 and 121 cycles of their runs.
modulator_tt at tt, which stops at 134 us with the RC lines, ran through,
but the ss_cold B = -0.5 half of modulator_dc, which runs through with the
RC lines, stopped, so the chain version would lose dc_gain_every_corner.

12.4 Every node NaN at the start of a clk rise
----------------------------------------------

The three stops of 12.3 came at 41.5, 111.5 and 121.5 us, at the start of a
rising edge of clk, where the pulse source has a breakpoint. Each was run
again by hand with ngspice from its run folder, with every node saved from
0.3 us before the stop, and each stopped at the same time. The last
accepted points were 10 ns apart, the p2 phase was quiet, and the only nodes
moving were floating stack nodes drifting by leakage at 0.1 to 0.4 mV a step
(x8.mid of clkgen's p1y gate at ff_hot_low, x20.mid of the ch gate and the
StrongARM's tail in reset at ss_cold). With ``set ngdebug`` the ff_hot_low
run printed 'node clk is nan' at each try of the step after the breakpoint,
down to a step of 1.25e-20 s. So the step fails because the Newton
solution is NaN at any step size, and the node ngspice names (rst or clk) is
only the first in its list.

These runs narrowed it down, each of the ff_hot_low deck to 42 us unless
noted:

| Change                                                     | Result                  |
|------------------------------------------------------------|-------------------------|
| itl4 = 100                                                 | stopped at 41.5 us      |
| r3_cmc rebuilt with OpenVAF from the kit's source          | stopped at 41.5 us      |
| the same with a warning on any NaN in its static currents  | stopped, no warning     |
| psp103 rebuilt with OpenVAF from the kit's source          | ran through             |
| bias cell's or vcmx arms' poly resistors as plain ones     | ran through             |
| no rshunt                                                  | ran through             |
| clk from a tanh-shaped 1 ns edge with no breakpoint (three decks) | ff_hot_low through; ss_cold stopped at 2.494 and 12.496 us, again just before a clk rise |

The rebuilt r3_cmc reproduces the run bit for bit and its currents stay
finite, so the NaN does not come from the poly resistors' static model. The
rebuilt psp103 does not reproduce the kit's library bit for bit (the files
differ in size), so the MOS model could not be checked the same way. Every
change that alters the arithmetic moves the stops, and a source without a
breakpoint moved them earlier, still just before a clk rise. The element that
produces the NaN is not found, and the chain version stays in commit 3143b1a
of the history.
The diagnostics were plain resistors, a changed source and rebuilt models,
never a proposed fix.

A faster case came from the clean-clone run on commit 64b9ce1: int1_loop's
ss_hot sample 26 stops at its initial time point, and by hand with
``set ngdebug`` it printed 'node p1 is nan' during gmin stepping within 6 s.
With the rebuilt psp103 and r3_cmc, each warning on any NaN in its static
currents, its charges and psp103's induced gate noise terms, the same NaN
came during gmin stepping and no model warned. So the NaN does not sit in
those values, and the models' derivatives, which cannot be checked from
Verilog-A, remain.

The ss_cold decks of the modulator_dc half and the power-up sample were also
run for 293 us with the rebuilt psp103 with its warnings and the kit's
r3_cmc. Both ran through and no model warned, which again only shows that a
change of the arithmetic moves the stops.

ngspice's OSDI load passes the last Newton iterate to the models as the
previous solution in every mode, and its transient loop does not restore
that iterate when a step fails. Once an iterate is NaN, every retry of the
step then starts from NaN, which would give the failure at every step size
seen above. This rests on reading ngspice's source, and no run has shown
it. It explains neither the first NaN nor why it comes at the start of a
clk rise.

12.5 Block benches started from a metastable latch
--------------------------------------------------

The comparator's NOR latch loads every int1 bench and is bistable at their
operating point. Gmin and source stepping left it metastable in every
nominal int1_loop run despite the bench's .nodeset (q = qb = 0.65 V at tt),
and from a cold start the Newton iterates diverged to NaN in some mismatch
samples, with the r3_cmc vmax warnings as a symptom. The same NaN came with
plain resistors in their place. benches/include/int1_load.inc now ties q high
and qb low with 1 mS for the operating point and fades the tie at 2 to 3 ns,
before cmp rises. All 60 int1_settle samples run since (worst 349.8 ns at
ss_cold), and so do the four int1_loop samples that stopped in the
clean-clone run on commit ab39529 (75.21, 75.97, 57.52 and 57.20 dB). Three
other int1_loop samples still stop (ss_cold 8 at the operating point,
ss_cold 13 and ss_hot 26 at the first step), and any change of the start
only moves which two to five percent of the samples stop. These are
``signoff sim`` runs of the benches, with 30 samples at ss_hot and ss_cold.
The three were rerun by hand from the clean-clone run on commit 64b9ce1 with
``set ngdebug``, and each printed 'node p1 is nan' before it stopped (p1 is
the first node of the deck), as the whole-circuit stops of 12.4 did.

Holds of 1 H in place of 1e9 H during the transient stopped six int1_loop
samples 1 to 3 ns after p2 rose, on a hold's inner node, which has no
capacitance and followed every edge through the 0.1 ns of 1 H and 1e10 ohm.
The holds stay at 1e9 H.

12.6 Shorter block benches
--------------------------

A mismatch sample now runs only what sets its row. The kit gives every
device a threshold shift only in its mismatch libraries, so a deck that
reads a nonzero delvto on the bias cell's xmn1 runs as a sample. An
int1_loop sample reads gain_db alone, in p2 at the three presets in both
chopper states, and sweeps AC only to 10 kHz. An int1_settle sample stops
after the cycle 4 step, which set t_ns in all 60 samples by 4.4 ns or more.
bias_start reads first at 16 us, and int1_reset releases rst after cycle 2
and reads 32 cycles later, as before. The row figures at the four corners
moved by under 1% of their margins, except int1_loop's out_cm_err_mv at
ss_hot (-10.247 to -10.054 mV, 2% of the margin), because the latch now
starts resolved. One run's user CPU fell from 25.3 to 20.7 s for an
int1_loop sample at ss_hot, from 14 to 15 s to 9 to 10 s for an int1_settle
sample, from 40 to 51 s to 24 to 28 s for bias_start and from 47 to 56 s to
40 to 50 s for int1_reset, measured side by side with other simulations.

12.7 Block benches at the crossings
-----------------------------------

The shortest bench of each block was run once more at the four crossings on
commit 932bcc1, with the shorter bias_start and the latch tie of 12.5
(``signoff sim crossings/crossings.toml int1_settle int2_loop
comparator_decide bias_start --samples 0``, schematic). Every figure with a
row is met, and the figures are those of 7.3 to the digits shown there.

| Figure                             | ff_hot_low | ss_hot_bcs_res | ss_cold_bcs | ff_cold_wcs |
|------------------------------------|------------|----------------|-------------|-------------|
| int1_settle.t_ns                   | 246.8      | 274.6          | 204.7       | 265.8       |
| int2_loop.pm_deg                   | 82.2       | 84.5           | 82.8        | 82.6        |
| int2_loop.cmfb_pm_deg              | 70.8       | 68.8           | 69.3        | 70.2        |
| bias_start.t_us                    | 7.97       | 8.36           | 8.71        | 8.40        |
| comparator_decide.latch_errors     | 0          | 0              | 0           | 0           |
| comparator_decide.chopper_errors   | 0          | 0              | 0           | 0           |
| comparator_decide.decide_margin_ns | 6.30       | 6.08           | 5.03        | 7.21        |

12.8 modulator_dc without its node shunt
----------------------------------------

The modulator_dc deck carries ``.option rshunt=1e12`` since 5.3, where the
circuit of that time stopped at 13 us at ss_cold without it. To check that
this still holds, modulator_dc was run at ss_cold on a copy of commit
ca1ac33 with the option line removed (``signoff sim``, schematic). The
B = -0.5 half stopped on a time step too small at 95.01 us and the
B = +0.5 half at 104.01 us, both with 'trouble with node "clk"'. The
stopped runs were not read with every node saved, so the cause is not
located. It is taken to be the clk-edge stop of 12.4, which this run does
not show. Fix: none beyond the deck's shunt, which stays. With it, all
eight halves run through on the schematic (README, section 3.3). The stop
belongs to the open finding D1.
