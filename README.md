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
nodes, so its offset and flicker noise leave the band. The SystemVerilog
model, the sinc3 decimator and the layout of integrator1 are not built yet
(see signoff/pending).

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

## 3. Results

Except where a note says otherwise, every figure below comes from one
clean-clone run of `.ci/run` (`signoff run` on both configurations) on commit
8a2c080, on the schematic netlists with
estimated wire loads. That commit held OTA1's chopper in the top cell, which
the block benches do not use, so the block figures are those of the final
design. The whole-circuit benches did not complete (section 3.3).

### 3.1 Locked rows on the block benches

The table gives the locked rows that the block benches judge, at each
corner.

| Row                    | Figure                 | Limit     | tt    | ss_hot | ss_cold | ff_cold |
|------------------------|------------------------|-----------|-------|--------|---------|---------|
| int1_loop_gain         | int1_loop.gain_db      | >= 54 dB  | 71.4  | 59.4   | 76.2    | 72.8    |
| int1_settling          | int1_settle.t_ns       | <= 400 ns | 245.8 | 321.2  | 323.6   | 180.6   |
| int1_dm_phase_margin   | int1_loop.pm_deg       | >= 60 deg | 86.9  | 84.7   | 89.6    | 83.5    |
| int1_cmfb_phase_margin | int1_loop.cmfb_pm_deg  | >= 45 deg | 88.1  | 90.0   | 87.6    | 86.9    |
| int2_dm_phase_margin   | int2_loop.pm_deg       | >= 60 deg | 82.5  | 84.3   | 84.4    | 81.0    |
| int2_cmfb_phase_margin | int2_loop.cmfb_pm_deg  | >= 45 deg | 70.1  | 70.0   | 69.6    | 70.0    |
| bias_startup           | bias_start.t_us        | <= 30 us  | 8.32  | 8.24   | 8.74    | 8.36    |

The mismatch rows use 30 fixed-seed samples at each listed corner.

| Row                     | Corners         | Limit     | Worst sample                                   |
|-------------------------|-----------------|-----------|------------------------------------------------|
| int1_offset             | tt              | ± 0.02 B  | -0.0031 (-0.0076 at X + Y = 0.2 V, no row)     |
| int1_settling_mismatch  | ss_hot, ss_cold | <= 400 ns | 334.2 ns (ss_hot), 346.7 ns (ss_cold)          |
| int1_loop_gain_mismatch | ss_hot, ss_cold | >= 54 dB  | 57.6 dB (ss_hot), 75.5 dB (ss_cold) in 58 samples; 2 samples stopped (pending) |

### 3.2 Project rows

The project's own rows hold the operating points, the noise, the comparator
and the chopper phases.

| Row                        | Figure                                  | Limit       | tt      | ss_hot  | ss_cold | ff_cold |
|----------------------------|-----------------------------------------|-------------|---------|---------|---------|---------|
| int1_loop_opp_out_cm       | int1_loop.out_cm_err_mv                 | ± 20 mV     | 12.3    | 7.2     | 10.4    | 16.4    |
| int1_loop_opp_in_cm        | int1_loop.in_cm_err_mv                  | ± 20 mV     | -18.6   | -22.9 (1) | -21.1 (1) | 24.6 (1) |
| int1_loop_opp_hold         | int1_loop.inner_err_mv                  | <= 20 mV    | 1.8     | 5.8     | 10.9    | 7.8     |
| int1_loop_hold_current     | int1_loop.hold_current_na               | <= 100 nA   | 14.6    | 25.5    | 22.6    | 62.2    |
| int1_noise_chopped (2)     | int1_noise.inband_chopped_v2 (1e-11 V^2)| <= 16       | 13.9    | 18.8 (1) | 10.9   | 10.6    |
| int1_reset_cm              | int1_reset.in_cm_err_mv                 | ± 20 mV     | -8.1    | -4.5    | -2.1    | -13.9   |
| int1_reset_tail            | int1_reset.tail_vsd                     | >= 0.1 V    | 0.571   | 0.484   | 0.411   | 0.686   |
| int1_sample_ratio          | int1_sample.ratio_error                 | ± 0.005     | 0.0053 (1) | -0.0029 | 0.0036 | 0.0084 (1) |
| int2_loop_opp_out_cm       | int2_loop.out_cm_err_mv                 | ± 20 mV     | 12.1    | -2.6    | 12.4    | 17.5    |
| int2_loop_opp_in_cm        | int2_loop.in_cm_err_mv                  | ± 20 mV     | -5.1    | -3.4    | 2.3     | -7.1    |
| int2_loop_opp_hold         | int2_loop.inner_err_mv                  | <= 2 mV     | 0.06    | 0.01    | 0.04    | 0.07    |
| int2_loop_hold_current     | int2_loop.hold_current_na               | <= 10 nA    | 1.16    | 3.28    | 1.22    | 0.50    |
| comparator_margin          | comparator_decide.decide_margin_ns      | >= 0 ns     | 6.04    | 7.43    | 7.47    | 4.91    |
| comparator_latch           | comparator_decide.latch_errors          | <= 0        | 0       | 0       | 0       | 0       |
| comparator_chopper         | comparator_decide.chopper_errors        | <= 0        | 0       | 0       | 0       | 0       |
| comparator_chopper_nonoverlap | comparator_decide.chopper_nonoverlap_ns | >= 1 ns | 7.16    | 9.08    | 9.55    | 5.73    |

(1) Missed, on the pending list.
(2) The clean-clone run voided int1_noise for an error in the bench (design
notes, section 6.10). These figures are from `signoff sim
signoff/aucratio.toml int1_noise --corner C --samples 0` at each corner on
the fixed bench, on the final schematic.

comparator_offset_mismatch (± 20 mV, 30 samples at tt) gave -10.2 to
+16.2 mV. Figures without a row, from the same run: integrator2's loop gain
is 48.5, 43.6, 50.9 and 51.7 dB and its last step settles to 0.1% in 365,
442, 443 and 274 ns (tt, ss_hot, ss_cold, ff_cold); the in-band noise
estimate with OTA1 unchopped is 3.0, 4.2, 2.4 and 2.2e-10 V^2 (78.2, 76.8,
79.2 and 79.6 dB for a 0.2 V amplitude), and chopped 81.6, 80.3, 82.7 and
82.8 dB (the runs of note 2); ibias1 is 9.96, 11.5, 6.03 and 9.72 uA. The noise figures are
estimates from .noise, and int1_noise prints what they leave out.

### 3.3 Whole circuit

modulator_tt and modulator_dc did not complete. In the run above, with OTA1's
chopper held, modulator_tt stopped on a time step too small at 84.5 us, and
seven of the eight modulator_dc halves stopped between 11 and 198 us
(only B = +0.5 at tt ran through). With the chopper running, as the final top cell
has it, modulator_tt stopped at 45.5 us in a separate run at tt, and in a
separate modulator_dc run at the four corners four halves stopped between
9.5 and 45 us (tt, ss_cold, ff_cold) before that run was ended. The mean
supply power up to those stops was 125 uW at tt. dc_gain_every_corner,
dc_code_typical and power stand on the pending list.

## 4. Using it

Two commands do all the set-up on a fresh machine with the tools below.

| Command          | What it does                                                        |
|------------------|---------------------------------------------------------------------|
| `make`           | netlists the xschem leaves into build/netlist and runs one conversion at tt, printing the DC code |
| `make test`      | the project's own tests, then `signoff run` on every configuration in signoff/ |
| `make layout`    | draws integrator1 with Magic into build/layout/integrator1.gds |
| `make crossings` | the shortest bench of each block at the four crossings of the specification's ranges (outside CI; use `make -j`) |
| `make powerup`   | the whole circuit at ss_cold with fixed-seed mismatch, from a 10 us supply ramp with rst held to 40 us (outside CI) |

The project needs these tools on the PATH: `signoff` (the sign-off command),
ngspice with the IHP SG13G2 models in $PDK_ROOT, xschem, Magic, KLayout with
its Python module, and Python 3 with pytest. `signoff` prints a verdict as its last line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

## 5. Files

The repository holds the following.

| Path                    | Contents                                              |
|-------------------------|-------------------------------------------------------|
| xschem/                 | leaf schematics and symbols, with their subcells      |
| netlist/aucratio.spice  | hand-written top cell                                 |
| layout/                 | Magic Tcl script of integrator1 and its helpers       |
| benches/                | ngspice testbenches, shared pieces in benches/include |
| scripts/bitstream.py    | triangular-weighted bitstream mean                    |
| scripts/modulator_dc.py | runs the two halves of modulator_dc side by side      |
| signoff/                | sign-off configurations, locked limits, pending rows  |
| crossings/              | configuration of the crossing and power-up runs       |
| doc/                    | design review table and design notes                  |
| tests/                  | tests of the project's own measurement code           |

## 6. Simulation time

The clean-clone run of `.ci/run` named in section 3 took 68.5 minutes on
8 cores and 380 CPU minutes (22 795 s of user time), against the budget of
40 minutes and 200 CPU minutes, so a machine with 2 cores would need over
three hours. The table gives each bench's run time, summed over its runs,
from the file times of its run folders. Each run is one single-threaded
ngspice process, and modulator_dc runs its two halves as two processes side
by side. With more processes than cores at times, these minutes run a little
above the CPU time. The whole-circuit runs stopped early (section 3.3), so
complete runs cost more.

| Bench                   | Runs | Minutes | Minutes a run |
|-------------------------|------|---------|---------------|
| modulator_dc            | 8    | 187.1   | 23.4          |
| int1_loop               | 64   | 86.7    | 1.36          |
| int1_settle             | 64   | 46.2    | 0.72          |
| comparator_decide       | 34   | 34.4    | 1.01          |
| int1_offset             | 30   | 20.1    | 0.67          |
| bias_start              | 4    | 17.5    | 4.38          |
| modulator_tt            | 1    | 16.1    | 16.1          |
| int1_reset              | 4    | 8.7     | 2.18          |
| int1_sample             | 4    | 3.5     | 0.87          |
| int1_settle (integrator1.toml) | 4 | 2.9 | 0.73          |
| int2_loop               | 4    | 2.8     | 0.71          |
| int1_noise              | 4    | 1.7     | 0.42          |
| All                     | 225  | 427.7   |               |

The whole circuit accepts about 520 time points a clock cycle at tt, almost
all of them in the 25 ns after each clock edge, and spends 88% of its time in
the device models (profile of a 24-cycle slice at tt, before the chopper).
In full modulator_tt runs at tt on the circuit before the chopper, KLU gave
the same code with no saving shown, the trapezoidal method with KLU moved the
code by 2.4e-4 of B, and trtol = 20 with KLU stopped on a time step too
small, so the options stay at gear and reltol = 1e-4. The first decision
after reset sits on a near-zero input, so a numerical change moves the code
by whole bits (1.2e-4 of B at the window's edge).
