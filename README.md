# aucratio

aucratio is a ratiometric second-order sigma-delta modulator IP for IHP SG13G2.
It converts the bilinear amplitude ratio B = (X - Y)/(X + Y) of two
differential inputs into a single-bit stream at 1 MHz, with an OSR of 256
(a 1.953 kHz band). The sum X + Y is the feedback reference and the difference
X - Y is the input, so a drift common to both channels cancels. After a
decision D = 0 the first integrator samples X, after D = 1 it samples -Y, and
the mean of the bitstream in ±1 form settles to B whatever X + Y is.

The analog blocks are transistor-level schematics on sg13_lv devices,
cap_cmim capacitors and the kit's poly resistors. The SystemVerilog model and
the sinc3 decimator are not built yet (see signoff/pending).

## 1. Block diagram

The signal path is shown below.

```
 xp,xn ─┐                                           ┌────────────────────────┐
        ├─ p1x: X / p1y: -Y ─ Cs1 ─ OTA1/Ci1 ─ x1 ──┤ Cs2 ─ OTA2/Ci2 ─ x2     │
 yp,yn ─┘            ▲                         │    └──────────────┬─────────┘
                     │                         └── Cf1 ─┐          │
                     │                                  ├─ sum ─ StrongARM ─ NOR latch ─ d ─► bs
                     │                        x2 ─ Cf2 ─┘                               │
                     └──────── clkgen (p1 p1d p1x p1y p2 p2d cmp) ◄── clk ◄──────────────┘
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
| rst    | input     | active high, clears both integrators; clk must run          |
| bs     | output    | bitstream, changes a few ns after the rising edge of clk    |

After a supply ramp, rst must stay high until the bias has started (30 us).

## 3. Results

The table lists the figures of the locked rows measured so far. Every figure
is from a schematic simulation with estimated wire loads, run by
`signoff sim signoff/aucratio.toml BENCH --corner CORNER` unless the table says
otherwise.

RESULTS_TABLE

## 4. Using it

Two commands do all the set-up on a fresh machine with the tools below.

| Command     | What it does                                                        |
|-------------|---------------------------------------------------------------------|
| `make`      | netlists the xschem leaves into build/netlist and runs one conversion at tt, printing the DC code |
| `make test` | the project's own tests, then `signoff run` on every configuration in signoff/ |

The project needs these tools on the PATH: `signoff` (the sign-off command),
ngspice with the IHP SG13G2 models in $PDK_ROOT, xschem and Python 3 with
pytest. `signoff` prints a verdict as its last line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

## 5. Files

| Path                  | Contents                                              |
|-----------------------|-------------------------------------------------------|
| xschem/               | leaf schematics and symbols, with their subcells      |
| netlist/aucratio.spice| hand-written top cell                                 |
| benches/              | ngspice testbenches                                   |
| scripts/bitstream.py  | triangular-weighted bitstream mean                    |
| signoff/              | sign-off configuration, locked limits, pending rows   |
| doc/                  | design review table and design notes                  |
| tests/                | tests of the project's own measurement code           |

## 6. Simulation time

TIMING_TEXT
