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

The first table lists the locked rows on transistors. Figures are from
`signoff run signoff/aucratio.toml` in a clean clone, on the schematic
netlists with estimated wire loads, except where a note says otherwise.

| Row                    | Figure                        | Limit     | tt      | ss_hot  | ss_cold  | ff_cold |
|------------------------|-------------------------------|-----------|---------|---------|----------|---------|
| int1_loop_gain         | int1_loop.gain_db             | >= 54 dB  | 71.4    | 61.4    | 74.3 (1) | 73.6    |
| int1_settling          | int1_settle.t_ns              | <= 400 ns | 315.6   | 241.8   | 342.1    | 268.1   |
| int1_dm_phase_margin   | int1_loop.pm_deg              | >= 60 deg | 80.6    | 84.6    | 83.9 (1) | 77.3    |
| int1_cmfb_phase_margin | int1_loop.cmfb_pm_deg         | >= 45 deg | 81.0    | 84.0    | 83.8 (1) | 78.9    |
| int2_dm_phase_margin   | int2_loop.pm_deg              | >= 60 deg | 82.4    | 84.3    | 84.3     | 80.7    |
| int2_cmfb_phase_margin | int2_loop.cmfb_pm_deg         | >= 45 deg | 69.6    | 69.6    | 69.2     | 69.4    |
| bias_startup           | bias_start.t_us               | <= 30 us  | 8.34    | 8.27    | 8.76     | 8.38    |
| dc_gain_every_corner   | modulator_dc.diff             | 1 ± 0.005 | 0.99988 | 1.00000 | 1.00061  | 0.99964 |
| dc_code_typical        | modulator_tt.error            | ± 0.005 B | -0.00012 |        |          |         |
| power                  | modulator_tt.power_uw         | <= 500 uW | 105.9   |         |          |         |

The modulator_dc figures are from `signoff sim signoff/aucratio.toml
modulator_dc` on the final deck, which was changed after the CI run (see
doc/design_notes.rst, section 5).

(1) Read at a wrong periodic steady state of the loop bench at ss_cold (see
signoff/pending), so these three figures do not stand yet.

The mismatch rows use 30 fixed-seed samples.

| Row                       | Corners         | Limit        | Worst sample                       |
|---------------------------|-----------------|--------------|------------------------------------|
| int1_offset               | tt              | ± 0.02 B     | -0.0055                            |
| int1_settling_mismatch    | ss_hot, ss_cold | <= 400 ns    | 305.3 ns (ss_hot), 347.2 ns (ss_cold) |
| int1_loop_gain_mismatch   | ss_hot, ss_cold | >= 54 dB     | not measured, some samples fail their operating point |

The project's own rows hold the operating points and the comparator.

| Row                    | Figure                              | Limit     | tt     | ss_hot | ss_cold | ff_cold |
|------------------------|-------------------------------------|-----------|--------|--------|---------|---------|
| int1_loop_opp_out_cm   | int1_loop.out_cm_err_mv             | ± 20 mV   | -7.4   | -10.0  | 215 (2) | 15.9    |
| int1_loop_opp_in_cm    | int1_loop.in_cm_err_mv              | ± 20 mV   | -11.6  | -17.2  | 269 (2) | -13.8   |
| int1_reset_cm          | int1_reset.in_cm_err_mv             | ± 20 mV   | -8.8   | -6.1   | -2.1    | -14.3   |
| int1_reset_tail        | int1_reset.tail_vsd                 | >= 0.1 V  | 0.584  | 0.510  | 0.402   | 0.697   |
| int1_sample_ratio      | int1_sample.ratio_error             | ± 0.005   | -0.00026 | -0.00060 | -0.00026 | -0.00024 |
| int2_loop_opp_out_cm   | int2_loop.out_cm_err_mv             | ± 20 mV   | 11.4   | -2.7   | 13.1    | 16.1    |
| int2_loop_opp_in_cm    | int2_loop.in_cm_err_mv              | ± 20 mV   | -5.9   | -4.0   | -3.4    | -7.7    |
| comparator_margin      | comparator_decide.decide_margin_ns  | >= 0 ns   | 6.38   | 8.05   | 7.87    | 5.09    |
| comparator_latch       | comparator_decide.latch_errors      | <= 0      | 0      | 0      | 0       | 0       |

(2) Missed, on the pending list.

Figures without a row, from the same run: the loop gain of integrator2 is
48.5, 43.6, 50.9 and 51.7 dB (tt, ss_hot, ss_cold, ff_cold), and the bias
cell gives ibias1 = 9.9, 11.4, 6.0 and 9.7 uA. The clock generator draws
4.4 uW and the comparator 0.10 uW at tt. The behavioural model, the SNDR and
the decimator are not built yet.

## 4. Using it

Two commands do all the set-up on a fresh machine with the tools below.

| Command          | What it does                                                        |
|------------------|---------------------------------------------------------------------|
| `make`           | netlists the xschem leaves into build/netlist and runs one conversion at tt, printing the DC code |
| `make test`      | the project's own tests, then `signoff run` on every configuration in signoff/ |
| `make crossings` | the shortest bench of each block at the four crossings of the specification's ranges (outside CI; use `make -j`) |
| `make powerup`   | the whole circuit at ss_cold with fixed-seed mismatch, from a 10 us supply ramp with rst held to 40 us (outside CI) |

The project needs these tools on the PATH: `signoff` (the sign-off command),
ngspice with the IHP SG13G2 models in $PDK_ROOT, xschem and Python 3 with
pytest. `signoff` prints a verdict as its last line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

## 5. Files

The repository holds the following.

| Path                    | Contents                                              |
|-------------------------|-------------------------------------------------------|
| xschem/                 | leaf schematics and symbols, with their subcells      |
| netlist/aucratio.spice  | hand-written top cell                                 |
| benches/                | ngspice testbenches, shared pieces in benches/include |
| scripts/bitstream.py    | triangular-weighted bitstream mean                    |
| scripts/modulator_dc.py | runs the two halves of modulator_dc side by side      |
| signoff/                | sign-off configurations, locked limits, pending rows  |
| crossings/              | configuration of the crossing and power-up runs       |
| doc/                    | design review table and design notes                  |
| tests/                  | tests of the project's own measurement code           |

## 6. Simulation time

The whole circuit was timed on a slice of 4 reset cycles and 20 converting
cycles before the long benches were written. The slice took 121 s at tt and
201 s at ss_cold, the second while other simulations loaded the machine.
ngspice spends most of its time evaluating the PSP models, about 5 s a clock
cycle, so modulator_tt (292 cycles) takes about 26 minutes and modulator_dc
(584 cycles) about 70 minutes a corner. Both carry `minutes` in
signoff/aucratio.toml. int1_loop takes 3 to 5 minutes a run, and its two
mismatch rows make it the largest bench by CPU time.

One whole CI run in a clean clone took 96 minutes on 8 cores. The
whole-modulator benches started there only after the mismatch runs of
int1_loop, so they are now listed first in the configuration. On a machine
with 2 cores the same run would exceed two hours.
