# aucratio

aucratio is a ratiometric second-order sigma-delta modulator IP for IHP SG13G2.
It converts the bilinear amplitude ratio B = (X - Y)/(X + Y) of two
differential inputs into a single-bit stream at 1 MHz, with an OSR of 256
(a 1.953 kHz band). The sum X + Y is the feedback reference and the difference
X - Y is the input, so a drift common to both channels cancels. After a
decision D = 0 the first integrator samples X, after D = 1 it samples -Y, and
the mean of the bitstream in ±1 form settles to B whatever X + Y is.

The analog blocks are transistor-level schematics on sg13_lv devices,
cap_cmim capacitors and the kit's poly resistors. OTA1, the first
integrator's amplifier, is chopped at fs/2 at its inputs and at its folding
nodes, so its offset and flicker noise leave the band. integrator1 is drawn
in Magic (layout/integrator1.tcl, shown in doc/integrator1_layout.png). The
sinc3 decimator is SystemVerilog (rtl/decimator.sv, section 2.1). The
SystemVerilog model is not built yet (see signoff/pending).

## 1. Block diagram

The signal path is shown below.

```
 xp,xn ─┐                                           ┌────────────────────────┐
        ├─ p1x: X / p1y: -Y ─ Cs1 ─ OTA1/Ci1 ─ x1 ──┤ Cs2 ─ OTA2/Ci2 ─ x2     │
 yp,yn ─┘            ▲                         │    └──────────────┬─────────┘
                     │                         └── Cf1 ─┐          │
                     │                                  ├─ sum ─ StrongARM ─ NOR latch ─ d ─► bs
                     │                        x2 ─ Cf2 ─┘                               │
                     └──── clkgen (p1 p1d p1x p1y p2 p2d cmp ch chb) ◄── clk, rst ◄──────┘
 OTA1 chopped by ch/chb at fs/2, at its inputs and at its folding nodes
 bias: beta multiplier with start-up, ibias1 and ibias2, vcmi = 0.21·vdd, vocm = 0.42·vdd
```

## 2. Ports

The top cell `aucratio` (netlist/aucratio.spice) has the following ports.

| Port   | Direction | Function                                                   |
|--------|-----------|------------------------------------------------------------|
| vdd    | supply    | 1.08 to 1.32 V                                             |
| vss    | supply    | ground                                                     |
| xp, xn | input     | X, 0 to 0.3 V differential at a 0.25 V common mode         |
| yp, yn | input     | Y, 0 to 0.3 V differential at a 0.25 V common mode         |
| clk    | input     | 1 MHz, high half samples (p1), low half integrates (p2)     |
| rst    | input     | active high, clears both integrators and sets ch; clk must run |
| bs     | output    | bitstream, changes a few ns after the rising edge of clk    |

After a supply ramp, rst must stay high until the bias has started (30 us).

### 2.1 Decimator

The sinc3 decimator `decimator` (rtl/decimator.sv) divides the rate by 256
in a 26-bit signed datapath. It has the following ports.

| Port       | Direction | Function                                                      |
|------------|-----------|---------------------------------------------------------------|
| clk        | input     | the modulator's 1 MHz clock                                   |
| rst_n      | input     | active low, clears every register at once; its release is synchronised by two flip-flops |
| bs         | input     | bitstream, 1 as +1 and 0 as -1, captured on the falling edge of clk |
| code[23:0] | output    | B·2^23, rounded down and saturated to 24 bits signed (all ones 8 388 607, all zeros -8 388 608) |
| valid      | output    | high for one clock as code takes a new output              |

Every register except the bs capture works on the rising edge. valid stays
low for the first two outputs after rst_n rises, whose filter taps still
reach back before the reset, and is first high after rising edge 773, then
every 256 clocks.

## 3. Results

Except where a note says otherwise, every figure below comes from one
clean-clone run of `.ci/run` (`signoff run` on both configurations) on commit
64b9ce1, on the schematic netlists with estimated wire loads. aucratio.toml
simulates the schematic integrator1, so the int1 rows below are schematic
figures; the specification asks for them on the extracted layout, and 3.1
gives what the extraction reached. Both
configurations ended SIGNOFF OPEN, with every failure on the pending list.
Only the README, the design review, the design notes and pending reasons
changed after commit 64b9ce1. A second clean-clone run on commit 13a178e,
alone on the machine, gave the same figures, exit 0 and SIGNOFF OPEN for
both configurations in 32.3 minutes and 244 CPU minutes. A third, on commit
b4a2fcf, gave the same figures, exit 0 and SIGNOFF OPEN for both
configurations in 64.6 minutes and 495.6 CPU minutes on a slower host
(section 6).

### 3.1 Locked rows on the block benches

The table gives the locked rows that the block benches judge, at each
corner.

| Row                    | Figure                 | Limit     | tt    | ss_hot | ss_cold | ff_cold |
|------------------------|------------------------|-----------|-------|--------|---------|---------|
| int1_loop_gain         | int1_loop.gain_db      | >= 54 dB  | 70.9  | 58.0   | 76.1    | 72.1    |
| int1_settling          | int1_settle.t_ns       | <= 400 ns | 241.3 | 318.6  | 317.6   | 176.5   |
| int1_dm_phase_margin   | int1_loop.pm_deg       | >= 60 deg | 86.8  | 82.0   | 89.2    | 83.7    |
| int1_cmfb_phase_margin | int1_loop.cmfb_pm_deg  | >= 45 deg | 88.0  | 90.1   | 87.4    | 85.6    |
| int2_dm_phase_margin   | int2_loop.pm_deg       | >= 60 deg | 82.5  | 84.3   | 84.4    | 81.0    |
| int2_cmfb_phase_margin | int2_loop.cmfb_pm_deg  | >= 45 deg | 70.1  | 70.0   | 69.6    | 70.0    |
| bias_startup           | bias_start.t_us        | <= 30 us  | 8.32  | 8.24   | 8.74    | 8.36    |

On integrator1's extracted netlist (`signoff sim` on commit 0faed0a,
design notes 8.18) the differential phase margin was 75.6, 63.8, 78.8 and
76.0 deg and the settling time 192.3, 320.2, 368.7 and 196.5 ns (tt, ss_hot,
ss_cold, ff_cold), against the schematic's figures in the table.

The mismatch rows use 30 fixed-seed samples at each listed corner.

| Row                     | Corners         | Limit     | Worst sample                                   |
|-------------------------|-----------------|-----------|------------------------------------------------|
| int1_offset             | tt              | ± 0.02 B  | 0.0046                                         |
| int1_settling_mismatch  | ss_hot, ss_cold | <= 400 ns | 332.2 ns (ss_hot), 349.8 ns (ss_cold), all 60 samples on the schematic; fails on the extracted layout at ss_cold (sample 28, 404.0 ns, design notes 8.18) |
| int1_loop_gain_mismatch | ss_hot, ss_cold | >= 54 dB  | 55.3 dB (ss_hot), 75.2 dB (ss_cold) in 57 samples; ss_cold 8 and 13 and ss_hot 26 stopped (pending) |

The drawn integrator1 (signoff/integrator1.toml) passes KLayout DRC, LVS and
the pex check, which matches the project's own extraction (`make pex`, 3477 fF
of wiring) against the layout. signoff fails its settling row because the
bench's loads have no layout (pending, 'tool:'). aucratio.toml still
simulates the schematic integrator1 (design notes 8.18).

### 3.2 Project rows

The project's own rows hold the operating points, the noise, the comparator
and the chopper phases.

| Row                        | Figure                                  | Limit       | tt      | ss_hot  | ss_cold | ff_cold |
|----------------------------|-----------------------------------------|-------------|---------|---------|---------|---------|
| int1_loop_opp_out_cm       | int1_loop.out_cm_err_mv                 | ± 20 mV     | -6.9    | -10.1   | -6.7    | -4.8    |
| int1_loop_opp_in_cm        | int1_loop.in_cm_err_mv                  | ± 20 mV     | 7.3     | 4.5     | 5.0     | 10.8    |
| int1_loop_opp_hold         | int1_loop.inner_err_mv                  | <= 20 mV    | 0.8     | 3.2     | 8.2     | 4.3     |
| int1_loop_hold_current     | int1_loop.hold_current_na               | <= 100 nA   | 23.4    | 15.0    | 15.8    | 32.2    |
| int1_noise_chopped         | int1_noise.inband_chopped_v2 (1e-11 V^2)| <= 16       | 10.8    | 14.1    | 8.2     | 8.6     |
| int1_reset_cm              | int1_reset.in_cm_err_mv                 | ± 20 mV     | 3.2     | 2.9     | 3.8     | 3.7     |
| int1_reset_tail            | int1_reset.tail_vsd                     | >= 0.1 V    | 0.559   | 0.477   | 0.405   | 0.669   |
| int1_sample_ratio          | int1_sample.ratio_error                 | ± 0.005     | -0.0009 | -0.0015 | -0.0006 | -0.0010 |
| int2_loop_opp_out_cm       | int2_loop.out_cm_err_mv                 | ± 20 mV     | 12.1    | -2.6    | 12.3    | 16.9    |
| int2_loop_opp_in_cm        | int2_loop.in_cm_err_mv                  | ± 20 mV     | -5.3    | -3.6    | 2.4     | -7.2    |
| int2_loop_opp_hold         | int2_loop.inner_err_mv                  | <= 2 mV     | 0.06    | 0.01    | 0.04    | 0.07    |
| int2_loop_hold_current     | int2_loop.hold_current_na               | <= 10 nA    | 1.16    | 3.28    | 1.22    | 0.50    |
| comparator_margin          | comparator_decide.decide_margin_ns      | >= 0 ns     | 6.03    | 7.42    | 7.44    | 4.91    |
| comparator_latch           | comparator_decide.latch_errors          | <= 0        | 0       | 0       | 0       | 0       |
| comparator_chopper         | comparator_decide.chopper_errors        | <= 0        | 0       | 0       | 0       | 0       |
| comparator_chopper_nonoverlap | comparator_decide.chopper_nonoverlap_ns | >= 1 ns | 7.16    | 9.08    | 9.50    | 5.73    |

comparator_offset_mismatch (± 20 mV, 30 samples at tt) gave -9.7 to
+15.2 mV. Figures without a row, from the same run: integrator2's loop gain
is 48.5, 43.6, 50.9 and 51.7 dB and its last step settles to 0.1% in 365,
442, 443 and 274 ns (tt, ss_hot, ss_cold, ff_cold); the in-band noise
estimate with OTA1 unchopped is 2.7, 3.7, 2.1 and 2.0e-10 V^2; ibias1 is
9.96, 11.5, 6.03 and 9.72 uA. The noise figures are estimates from .noise,
and int1_noise prints what they leave out.

### 3.3 Whole circuit

All eight halves of modulator_dc ran through. They ran on the schematic
integrator1 with the deck's `.option rshunt=1e12` (1e12 ohm from every node
to ground). Without that option, on the schematic, both ss_cold halves
stopped on a time step too small, at 95.0 us (B = -0.5) and 104.0 us
(B = +0.5) (`signoff sim` on commit ca1ac33 with the option line removed),
and on the extracted integrator1 with the option the halves at ss_hot
(B = +0.5) and tt (B = -0.5) stopped the same way at 143.0 and 240.0 us
(design notes 8.18, pending row integrator1_layout), so dc_gain_every_corner
is shown on the schematic alone. The difference of the triangular-weighted
means at B = +0.5 and -0.5 (X + Y = 0.4 V), against the
dc_gain_every_corner limits of 0.995 to 1.005, is given below.

| Corner  | Mean at B = +0.5 | Mean at B = -0.5 | Difference |
|---------|------------------|------------------|------------|
| tt      | 0.499879         | -0.500121        | 1.000000   |
| ss_hot  | 0.500121         | -0.500121        | 1.000242   |
| ss_cold | 0.500000         | -0.500000        | 1.000000   |
| ff_cold | 0.499879         | -0.499879        | 0.999758   |

modulator_tt (B = +0.25, X + Y = 0.2 V) stopped on a time step too small at
134.0 us at tt, so dc_code_typical and power are not measured and stand on
the pending list. The stop comes 9 ns after a fall of clk, where the one
stop read with every node saved had one of clkgen's RC delay nodes ramping
into an inverter's threshold (design notes 6.17). The clkgen with
inverter-chain delays of commit 3143b1a converts at tt with an error of
0.000000 and 125.25 uW (`signoff sim` on that commit), but it stopped
three of fifteen whole-circuit runs, one of them a modulator_dc half, so it
is not landed (design notes 12).

### 3.4 Decimator

The decimator's figures come from the same run, on the RTL and the routed
netlist (no transistors). The bench and the reset test simulate the RTL in
Icarus. The flow routes the design and times it at
the slow and the fast Liberty corner with a 5% derate, then runs the bench
and the reset test again on the routed netlist with the kit's cell models,
in Icarus without delays.

| Row                     | Figure                               | Limit    | Value    |
|-------------------------|--------------------------------------|----------|----------|
| decimator_bench         | decimator_bench.failures             | <= 0     | 0        |
| decimator_reset         | decimator_reset.unknown_bits         | <= 0     | 0        |
| decimator_route         | decimator_flow.route_violations      | <= 0     | 0        |
| decimator_setup_slack   | decimator_flow.setup_slack_ns        | >= 0 ns  | 479.50   |
| decimator_hold_slack    | decimator_flow.hold_slack_ns         | >= 0 ns  | 0.1803   |
| decimator_netlist_bench | decimator_flow.netlist_failures      | <= 0     | 0        |
| decimator_netlist_reset | decimator_flow.netlist_unknown_bits  | <= 0     | 0        |

The setup slack is set by bs, which has half a period from its 20 ns input
budget after the rising edge to the falling edge that captures it, and the
hold slack by the fast corner. The bench has no tone from the behavioural
model, because the model is not built yet.

The planted faults were caught: the swapped comparator inputs
(tests/faults/comparator_inputs.patch) by comparator_latch, the short phase
counter of the decimator (tests/faults/decimator_phase.patch) by
decimator_bench, and the dropped Via4 of integrator1
(tests/faults/layout_via.patch) by LVS.

## 4. Using it

Two commands do all the set-up on a fresh machine with the tools below.

| Command          | What it does                                                        |
|------------------|---------------------------------------------------------------------|
| `make`           | netlists the xschem leaves into build/netlist and runs one conversion at tt, printing the DC code |
| `make test`      | the project's own tests, then `signoff run` on every configuration in signoff/ |
| `make layout`    | draws integrator1 with Magic into build/layout/integrator1.gds |
| `make pex`       | extracts integrator1 into the netlist that signoff/integrator1.toml simulates (build/layout/integrator1_pex.spice) |
| `make crossings` | the shortest bench of each block at the four crossings of the specification's ranges (outside CI; use `make -j`) |
| `make powerup`   | the whole circuit at ss_cold with fixed-seed mismatch, from a 10 us supply ramp with rst held to 40 us (outside CI) |
| `make decimator` | the decimator's bench and reset test in Icarus and its OpenROAD flow, in build/decimator |

The project needs these tools on the PATH: `signoff` (the sign-off command),
ngspice with the IHP SG13G2 models in $PDK_ROOT, xschem, Magic, KLayout with
its Python module, Python 3 with pytest, and for the decimator Icarus
Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts in $FLOW_HOME. `signoff` prints a verdict as its last line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

## 5. Files

The repository holds the following.

| Path                    | Contents                                              |
|-------------------------|-------------------------------------------------------|
| xschem/                 | leaf schematics and symbols, with their subcells      |
| netlist/aucratio.spice  | hand-written top cell                                 |
| layout/                 | Magic Tcl scripts that draw and extract integrator1, and their helpers |
| benches/                | ngspice testbenches, shared pieces in benches/include, and the decimator's SystemVerilog benches |
| scripts/bitstream.py    | triangular-weighted bitstream mean                    |
| scripts/modulator_dc.py | runs the two halves of modulator_dc side by side      |
| scripts/decimator.py    | runs the decimator's bench, reset test and flow       |
| rtl/                    | SystemVerilog of the sinc3 decimator                  |
| flow/decimator/         | configuration and constraints of the decimator's flow |
| signoff/                | sign-off configurations, locked limits, pending rows  |
| crossings/              | configuration of the crossing and power-up runs       |
| doc/                    | design review table and design notes                  |
| tests/                  | tests of the project's own code, and planted faults   |

## 6. Simulation time

The clean-clone run of `.ci/run` on commit 64b9ce1 took 32.8 minutes on
8 cores and 244 CPU minutes (the user and system time of the run and the
processes it waited for), against a budget of 40 minutes and 200 CPU
minutes. The machine ran two low-priority simulations beside it. The table
gives each part's CPU against its allowance. The CPU of each ngspice run was
read from its own process counters every 2 to 10 s, so a run shorter than
that can read low, and the last row is the rest of the 244 minutes (the
layout, the extraction, the decimator flow, the tests and the simulations'
start-up).

| Part                               | Runs | CPU minutes | Allowance                 |
|------------------------------------|------|-------------|---------------------------|
| modulator_dc (two halves a corner) | 8    | 160.2       | 8 runs at 11.7 (700 s)    |
| modulator_tt (stopped at 134 us)   | 1    | 9.3         | 11.7 (700 s)              |
| int1_loop                          | 64   | 19.0        |                           |
| comparator_decide                  | 34   | 12.3        |                           |
| int1_settle                        | 64   | 6.6         |                           |
| int1_offset                        | 30   | 5.3         |                           |
| int1_reset                         | 4    | 3.6         |                           |
| bias_start                         | 4    | 1.6         |                           |
| int1_sample                        | 4    | 1.3         |                           |
| int2_loop                          | 4    | 0.8         |                           |
| int1_noise                         | 4    | 0.7         |                           |
| All block benches                  | 212  | 51.2        | 50                        |
| int1_settle (integrator1.toml)     | 4    | 1.3         |                           |
| comparator fault, four corners     | 4    | 1.6         |                           |
| Build, layout, flow, rest          |      | about 20    | 30, with the two rows above |
| All                                |      | 244         | 200                       |

A whole-circuit run of 293 cycles costs about 1,200 s of CPU, 4.1 s a
cycle, against its allowance of 700 s, so the whole-circuit benches alone
exceed the budget and ci_budget stands on the pending list. The block
benches' mismatch samples run only what sets their rows (design notes
12.6). The clean-clone run on commit ab39529, before those cuts, took 106.3
minutes and 660 CPU minutes on a machine shared with other simulations.

The last clean-clone run, on commit b4a2fcf, ran alone on its host and took
64.6 minutes and 495.6 CPU minutes, twice the CPU of the same benches on
commit 64b9ce1, so that host is slower. No reader of the process counters
ran beside it, so its CPU a bench was not read, and the table above stays
that of commit 64b9ce1.
