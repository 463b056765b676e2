.. ----------------------------------------------------------------------------
.. design_review.rst   findings against the plan and their cover
.. ----------------------------------------------------------------------------

=========================
aucratio design review
=========================

1. Findings
===========

The plan was reviewed before any circuit was designed, by working concrete
cases through it at the worst corner. Each finding below was shown with a
failing case. The table gives the case, its severity, the fix that went into
the first cut, and the bench or run that covers it. Findings R13 to R15 come
from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - rst shorted Ci from input to output, so OTA1's inputs left reset at
       vocm and the PMOS tail had -5 mV of headroom at ss_cold, which slowed
       settling to about 0.8 us.
     - blocker
     - rst shorts the two outputs together and ties each OTA1 input to vcmi.
       In p2 the Cs1 input-side plates go to vcmx, the mean of the four
       inputs, and the Cs2 ones to vocm, which returns the input common mode
       to vcmi every cycle whatever the supply.
     - int1_settle starts from a real rst edge. int1_reset prints the input
       common-mode error and the tail Vsd 32 cycles after rst falls, held by
       the project rows int1_reset_cm and int1_reset_tail.
   * - R2
     - A PMOS-input StrongARM rests with both outputs low, the forbidden input
       of a NAND latch, so p1x and p1y could both be on and the loop lost its
       feedback.
     - major
     - NOR SR latch, and cmp is the complement of p2d (evaluate from the fall
       of p2d, hold through p1, reset in p2).
     - comparator_decide counts latch errors (d equal to db while p1d is high,
       or a wrong decision), held by the project row comparator_latch.
   * - R3
     - Phase margin was benched only in the integrating phase. In p1 the
       feedback factor of OTA1 rises to about 0.95 and its load falls, so the
       margin can drop to about 36 degrees.
     - major
     - int1_loop and int2_loop run both phases, each with its real load, and
       report the lower margin.
     - The locked phase-margin rows, with pm_deg the lower of the two phases.
   * - R4
     - The OTA inputs, the Cs1 plates and the CMFB control node are held only
       by charge, so .op set them by leakage and a loop bench read gain at a
       railed bias.
     - major
     - The loop benches run to a periodic steady state, hold the charge-held
       nodes with bench-only elements that are open at loop frequencies, and
       print the operating point they used.
     - int1_loop and int2_loop, held by the project rows int1_loop_opp_* and
       int2_loop_opp_* (20 mV).
   * - R5
     - The flicker noise of OTA1 enters like an offset and, with a 56 um^2
       input pair, alone exceeded the in-band noise that 78 dB allows.
     - blocker
     - Input devices of at least 200 um^2, NMOS sinks of at least 75 um^2,
       Cs1 = 6 pF and Ci1 = 15 pF. Chopping of OTA1 follows if the model's
       margin at the worst corner is under 2 dB.
     - int1_noise prints the sampled noise in p1 and p2 and the flicker level
       from .noise. The model and its sndr row are not built yet and are on
       the pending list.
   * - R6
     - The bench table added to about 120 CPU minutes, not 80, and a slow
       whole-circuit run could reach the bench time-out.
     - major
     - The whole circuit was timed on a 20-cycle slice before the long benches
       were fixed, and the long benches carry ``minutes``.
     - Slice time and CI wall time, recorded in the README.
   * - R7
     - With vocm = 0.375·vdd the lowest output left 15 mV above the NMOS
       cascode stack at ss_hot, and no row measured gain away from vocm.
     - major
     - vocm = 0.42·vdd, rppd for the bias resistor, gain_db taken as the
       lowest over outputs preset to 0 and ±0.24 V, and int1_settle starting
       from x1 = -0.24 V.
     - The locked loop-gain and settling rows.
   * - R8
     - The decimator's first codes after reset are wrong, and an all-ones
       bitstream wraps a 25-bit register.
     - major
     - 26-bit signed datapath saturated to 24 bits, valid held low until the
       third output after reset.
     - decimator_bench checks density 0.75 (first code 4 194 304 after
       rising edge 773), all ones, all zeros and a reset in mid-frame, and
       decimator_reset counts unknown output bits in Icarus. A tone from the
       behavioural model is not among the cases, because the model is not
       built yet.
   * - R9
     - The comparator's input common mode reached 0.57 V with the sum node
       reset to the wrong reference, and its decision window was undefined.
     - minor
     - Sum node reset to vcmi and Cf plates to vocm in p1, and a 1 mV input
       decided within the gap.
     - comparator_decide, held by the project row comparator_margin.
   * - R10
     - Cs1 = 12 pF settles through 10 kohm in about 3.7 time constants, so the
       X and Y wires settle differently and give a distortion term near -64 dB.
     - minor
     - Cs1 stays at 6 pF. The 86 dB stretch needs chopping.
     - int1_sample prints the ratio error of the sampled charges, held by the
       project row int1_sample_ratio.
   * - R11
     - 300 ns over 45 ns is 6.7 time constants, which settles to 0.13%, not
       0.1%.
     - minor
     - Time constant of at most 43 ns, gm1 of at least 150 uS at ss_hot with
       capacitors at wcs.
     - The locked settling rows.
   * - R12
     - The agreement bench used the modulator_tt input while its row is at
       B = +0.5, and a short rst after a supply ramp could end before the bias
       has started.
     - minor
     - agreement runs its own transient at B = +0.5, X + Y = 0.4 V, and rst
       is held until the bias has started after a ramp.
     - The agreement bench and a power-up run at ss_cold. Both are on the
       pending list.
   * - R13
     - The noise budget totals 79.4 dB at 125 C, so the plan's own rule (chop
       OTA1 below 2 dB of margin) is already met, yet no block or bench had a
       chopper. The budget also leaves out the PMOS current sources of the
       folded cascode.
     - major
     - OTA1 is chopped at fs/2 (see C1 to C4).
     - int1_noise prints the in-band noise chopped and unchopped, held by the
       project row int1_noise_chopped.
   * - R14
     - With rst high the CMFB control node was clamped to its bias and
       nothing set the output common mode. A 2% branch imbalance drifts about
       18 mV/us, so a 30 us power-up reset rails both OTAs.
     - major
     - The clocked CMFB keeps control during rst, and CLK must run during
       reset.
     - int1_reset and int1_settle run with the CMFB active through rst. The
       long-reset power-up run with mismatch is on the pending list.
   * - R15
     - The SNDR sweep had no stated X + Y or amplitude bound, so it could pass
       on X up to 0.37 V, and a tone above 977 Hz puts every harmonic out of
       band.
     - major
     - The sndr bench sweeps B at X + Y = 0.4 V with X and Y within 0 to
       0.3 V (|B| <= 0.5) and a coherent tone below 650 Hz.
     - The sndr bench. It is not built yet and is on the pending list.

Findings F1 to F9 come from a reading of the first cut and its CI run, and
C1 to C4 from a reading of the chopper change. The table gives their state
after the work on the chip's own bias and the chopper.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The integrator benches ran on an ideal 10 uA bias, while the bias cell
       gives 6.0 uA at ss_cold, where settling then took 473 ns.
     - blocker
     - Every block bench takes ibias, vcmi and vocm from the bias cell. OTA1
       has eight reference units (1.25 times the first cut's currents) and
       four-unit booster tails, so the boost doublet settles at ss_cold.
     - int1_settle and int1_loop at every corner, held by the locked rows.
   * - F2
     - The presets reached only ±0.231 V, the references were easier than the
       chip's, and the settling step ended mid-range.
     - major
     - Presets are set by charge and the x1 reached is printed, references
       come from the bias cell, and int1_settle has a step that ends at the
       +0.24 V edge of the swing.
     - int1_loop and int1_settle.
   * - F3
     - The noise figure integrated switch gate-current noise on floating sum
       nodes and was referred through the wrong gain, and the unchopped margin
       to 78 dB was gone.
     - blocker
     - OTA1 is chopped. int1_noise gives every charge-held node a noiseless
       DC path, refers the noise across Cs1 to X - Y, reads flicker at 10 kHz
       and prints the in-band totals chopped and unchopped.
     - int1_noise, held by the project row int1_noise_chopped, met at every
       corner after the PMOS output sources were made four times larger
       (1.41e-10 V^2 at ss_hot, design notes 6.13). The sndr row is not built
       yet.
   * - F4
     - int1_loop read a failed operating point at ss_cold, mismatch samples
       stopped at the first operating point, and the hold row could not
       fail.
     - major
     - A DC path for the first operating point, a start state for the CMFB
       control nodes, and holds that carry the transient. The bench prints the
       DC current of every closed hold and the step of the unheld inner nodes.
     - int1_loop at every corner, held by the project rows
       int1_loop_hold_current and int1_loop_opp_hold. In the clean-clone run
       56 of the 60 mismatch samples ran, and 4 stopped at the transient's
       operating point or their first time step. Larger pivots moved these
       stops but did not remove them
       (design notes 6.15), and int1_loop_gain_mismatch stays on the
       pending list.
   * - F5
     - The benches were loaded by hand copies of the next stages.
     - minor
     - The int1 benches are loaded by integrator2, ffsum and the comparator,
       the int2 bench by ffsum and the comparator, and bias_start by both
       integrators and the clock generator.
     - Every block bench. int2_loop still ends ibias1 in a six-unit PMOS
       diode of its own, near OTA1's eight-unit bias diode.
   * - F6
     - The OTA offset enters B as 2·Vos/(X + Y), so the worst sample at
       X + Y = 0.2 V was 2.8 times the limit.
     - major
     - The chopper moves the offset to fs/2.
     - int1_offset, which also prints the figure at X + Y = 0.2 V.
   * - F7
     - The comparator's offset was in no mismatch run.
     - minor
     - A larger input pair, and an offset measured in the bench.
     - comparator_decide with 30 samples, held by a project row.
   * - F8
     - CI took 81 of its 120 minutes before the layout, the model and the
       flow existed.
     - major
     - Fewer devices in integrator2, modulator_dc's two halves side by side,
       shorter block benches.
     - The per-bench CPU table in the README. The budget of 200 CPU minutes
       and 40 minutes on 8 cores is not met and is on the pending list.
   * - F9
     - The README stated figures that no run made.
     - minor
     - Every figure names its run.
     - The README.
   * - C1
     - In the crossed chopper state the gain boosters latched, because each
       sensed the folding node.
     - blocker
     - Each booster senses its own cascode's source, behind the output
       chopper.
     - int1_loop in both chopper states, printing the booster outputs. The
       top cell runs the chopper. The whole-circuit transient still stops on a
       time step too small in some runs (design notes 6.6 and 6.15, pending
       list).
   * - C2
     - The CPU budget was exceeded at the plan's own targets.
     - major
     - Both chopper states only in int1_loop and int1_settle.
     - The per-bench CPU table in the README, and the pending list.
   * - C3
     - The chopper switches were missing from the headroom and phase-margin
       budgets.
     - major
     - Output switches 8u/0.13u (W/L 62), input switches 5u/0.13u (W/L 38).
       The output switches are driven by inverters of the opposite phase, so
       they all conduct while ch and chb are both low and the fold nodes
       never float.
     - int1_loop and int1_settle at every corner, and int1_settle at the
       four crossings (design notes, section 7).
   * - C4
     - The stretch's noise figure was wrong.
     - minor
     - The plan states 5.0e-11 V^2 and that the stretch is out of reach at the
       hot corner.
     - The stretch row, which is not built yet.

The state of each of these findings is given below.

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - Id
     - State
     - Reason
   * - F1
     - fixed
     - Every block bench runs on the bias cell, and the int1 rows are met at
       every corner.
   * - F2
     - fixed
     - Presets are set by charge and printed, and int1_settle has the step
       to +0.24 V.
   * - F3
     - fixed
     - int1_noise_chopped is met at every corner. The sndr row that uses the
       figure is not built yet.
   * - F4
     - still open, listed
     - The ss_cold operating point and the hold row are mended, but some
       mismatch samples still stop before the loop is measured
       (int1_loop_gain_mismatch on the pending list).
   * - F5
     - fixed
     - The benches are loaded by the landed cells.
   * - F6
     - fixed
     - The chopper moves the offset out of the band, and int1_offset is met.
   * - F7
     - fixed
     - comparator_offset_mismatch runs 30 samples.
   * - F8
     - still open, listed
     - The CPU budget is not met (ci_budget on the pending list).
   * - F9
     - fixed
     - Every figure in the README names its run.
   * - C1
     - fixed
     - The boosters no longer latch in either chopper state. The
       whole-circuit stops are a separate fault, on the pending list.
   * - C2
     - still open, listed
     - As F8.
   * - C3
     - fixed
     - The switches are sized and counted, and the rows hold at every corner
       and crossing.
   * - C4
     - not built yet
     - The plan's figure is corrected, and the stretch row comes with the
       model.

Findings D1 to D6 come from a reading of the drawn integrator1 and the
whole circuit, and E1 to E5 from a reading of the plan for the work after
them. The table gives the case, its severity, the fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The whole circuit stopped on a time step too small about once in 100
       cycles, where clkgen's RC delay nodes ramp into inverter thresholds,
       and some block-bench samples stopped at their operating point.
     - blocker
     - The block benches tie the comparator latch for the operating point.
       A clkgen with inverter-chain delays and no logic edge slower than
       1 ns is in commit 3143b1a of the history, not landed.
     - The stop census of design notes 12.3 and 12.4, int1_settle and
       int1_loop under mismatch, and the pending rows clkgen_mos_delays,
       crossings, powerup_run, dc_code_typical and power.
   * - D2
     - integrator1.toml lists the settling bench's loads as cells with no
       layout, so its row stands open on a 'tool:' reason that is not true.
     - major
     - Not yet worked.
     - The pending row int1_settling_drawn.
   * - D3
     - The schematic does not predict the extracted integrator1 (phase
       margin 63.8 deg at ss_hot, settling 404.0 ns in one ss_cold sample).
     - major
     - Not yet worked.
     - The pending row integrator1_layout.
   * - D4
     - The output chopper joins the fold nodes over the whole gap while the
       block benches' chopper phases hold both low for 1.5 ns.
     - major
     - Not yet worked.
     - Nothing yet.
   * - D5
     - No bench measures the part of the code that scales with 1/(X + Y)
       away from tt.
     - minor
     - Not yet worked.
     - Nothing yet.
   * - D6
     - CI took 106 minutes and 660 CPU minutes, 496 of them in modulator_dc.
     - major
     - Mismatch samples of int1_loop and int1_settle run only what sets
       their rows, and bias_start and int1_reset are shorter.
     - The README's CPU table and the pending row ci_budget.
   * - E1
     - With every whole-circuit run going to its end, CI could not land on a
       2-core machine.
     - blocker
     - The allowances of 700 s a whole-circuit run, 50 CPU minutes for the
       block benches and 30 for the rest.
     - The README's CPU table against the allowances, and ci_budget.
   * - E2
     - The proof of D1 would be made on a circuit that the drawn-block work
       then changes.
     - major
     - The census is repeated on the final extracted design.
     - The pending rows crossings and powerup_run.
   * - E3
     - A model fault aimed at model_agreement cannot be caught.
     - major
     - Not yet worked.
     - The pending row fault_model.
   * - E4
     - Nothing shows that the chopper works.
     - major
     - Not yet worked.
     - Nothing yet.
   * - E5
     - Fifteen clean runs cannot show a looser step control safe.
     - minor
     - The default step control is kept, and the census is a regression
       check after every circuit change.
     - Design notes 12.3, and the slowest-edge row that comes with the
       inverter-chain clkgen.

The state of each of these findings is given below.

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - Id
     - State
     - Reason
   * - D1
     - still open, listed
     - The block benches' start is mended for int1_settle, but three
       int1_loop samples still stop. With inverter chains in clkgen, 12 of
       the 15 whole-circuit runs reached their end and three ended with
       every node NaN at a rising edge of clk, whose source is not found.
   * - D2 to D5
     - not yet worked
     - They belong to the work on the extracted integrator1.
   * - D6
     - still open, listed
     - The block benches are shorter, but CI still exceeds 200 CPU minutes.
   * - E1
     - still open, listed
     - As D6. No whole-circuit run is under 700 s.
   * - E2
     - open
     - The census on the final design is not made yet.
   * - E3, E4
     - not yet worked
     - They belong to the model and the extracted integrator1.
   * - E5
     - fixed
     - No option was changed, and the census is kept as a check.

2. Checked and found sound
==========================

The loop sign and the bitstream mean, the offset referral 2·Vos/(X + Y) and
the two-drift offset bench, the loop filter and its noise transfer function,
the triangular estimator's resolution, the kT/C arithmetic, the second
integrator's noise, the power budget, capacitor mismatch and input-switch
charge injection, comparator kickback, and a brief overlap of p1d with p2 at
ff_cold.
