.. ----------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=======================
aucratio design notes
=======================

Each note records a failure met while designing the first cut, its cause and
the fix. Figures are from schematic simulations.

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
