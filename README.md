# Fielo

Fielo is an always-on body-channel wake-up receiver for SKY130. It takes 500 kb/s
binary FSK on a 35 MHz carrier (a 1 at 40 MHz, a 0 at 30 MHz) at -45 dBm available
from a 50 ohm source and raises a wake line when it hears the 10101010 preamble
followed by its wake code. It runs from 1.62 to 1.98 V over 0 to 85 C and uses only
the 1.8 V devices, `cap_mim_m3_1` and `res_high_po`.

Instead of RF gain, a small front end lifts the tone just far enough to
injection-lock a three-stage ring oscillator (the ILRO). The ring hands full-swing
edges at 30 or 40 MHz to a charge-pump PLL whose control voltage follows the tone,
and a StrongARM slicer compares that voltage with its own RC average once per bit.
The technique comes from "A 39 uW Body Channel Communication Wake-up Receiver with
Injection-locking Ring-oscillator for Wireless Body Area Network" (Cho, Bae, Yoo),
Sections II and III.

```
rf_in ─ fielo_fe ─ inj ─ fielo_ilro ─ ilro_out ─ fielo_pfd ─ fielo_cp ─ vctrl ─┬─ fielo_vco ─┐
                          │ t[3:0]          └──────────── vco_out ─────────────┼─────────────┘
                          └─ cnt (test_en) ─ fielo_count ─ sdo                 ├─ fielo_avg ─ vavg
                                         fielo_slicer(vctrl, vavg, clk_s) ─ data ─ fielo_wake ─ wake
fielo_bias: constant-gm currents (front end, pump), PTAT plus CTAT ring tails, vref
```

## Results

Every figure below is from the schematic (transistors, with estimated wire loads)
in `signoff sim`; the ILRO has not been drawn yet, so nothing is from an extracted
layout, and the Verilog-A model does not exist yet. Each row names the run.

RESULTS_TABLE

The frame of row 1 at tt, from the `rx_frame` run above (schematic):

![vctrl, its average and the decisions](doc/rx_frame_tt.png)

## Using it

| command | what it does |
|---|---|
| `make run` | builds the logic for d_cosim, runs the row-1 frame at tt (`signoff sim signoff/fielo.toml rx_frame --corner tt`), prints the decided bits, the wake line and the supply current, and writes `doc/rx_frame_tt.png` |
| `make test` | runs the measurement tests (`pytest`), then `signoff run` on every configuration in `signoff/` |

The project needs `signoff`, the sign-off tool installed on the design machines, with
ngspice (with XSPICE and `d_cosim`), Verilator and the SKY130 PDK under `$PDK_ROOT`.
`.ci/run` installs the Python packages (`pytest`, `numpy`, `matplotlib`) and the
system packages it uses. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. Until every row is met the run ends `SIGNOFF OPEN`, and what is still open
stands in `signoff/pending`, which CI prints.

## Layout of the repository

| path | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the top `fielo_rx` in `ip/rx.spice` |
| `rtl/` | the wake detector and the test-mode counter in SystemVerilog, with their d_cosim wrappers |
| `benches/` | ngspice decks; `benches/include/` holds the trim search and the whole-receiver netlist they share |
| `fielo/` | the bench driver and the waveform measurements (Python) |
| `signoff/` | the sign-off configuration, the specification's locked limits and the pending list |
| `tests/` | tests of the measurements, and planted faults in `tests/faults/` |
| `doc/` | the review table, the design notes and the plot |

## How the benches work

Most benches are command benches run by `python3 -m fielo.bench NAME`. The driver
takes `benches/NAME.sp`, puts the corner's model header and the cell netlists that
`signoff` hands it in front, splices any `*@include` file, fills in the corner's
temperature and supply and the FSK phase breakpoints, runs ngspice, and prints the
figures that the deck echoes together with those that `fielo/post/NAME.py` measures
from the waveforms.

Every bench that needs a trim code searches for it itself, as the tester does: at
27 C and 1.8 V on the corner's process, a binary search of 1.5 us transients (four
steps and then the neighbouring code) keeps the code nearest 35 MHz. The search runs
in the bench's own ngspice session through `alterparam` and `reset`, so a mismatch
seed is retrimmed on its own devices. The bench then returns to the corner's
temperature and supply with the code held.

The whole-receiver benches start from the operating point. The bench asserts rst_n at
t = 0, the wake logic holds `settle` high for four clk_s cycles (to 7 us), and the
preamble starts at 10 us. clk_s rises 1 us into each 2 us bit. The run prints
vctrl - vavg at every clk_s edge and the decisions made during the idle lead-in.

## Trim procedure

The tester trims each die once at 27 C and 1.8 V and then holds the code. With
`test_en` high, the ILRO's `cnt` output runs `fielo_count`, which counts its edges
over a 20 us gate and shifts the 12-bit count out on `sdo`, MSB first, starting on
the first `sclk` edge after the gate has fallen (through a two-flop synchroniser).
The tester reads the count for a code, computes f = count / 20 us, and performs a
binary search over `t[3:0]` (t3 is the MSB): start at 1000, keep each bit whose code
leaves f at or below 35 MHz, then compare the result with the next code up and keep
the one nearer 35 MHz. One count resolves 50 kHz at 20 us, well inside the trim step.

## Cost of a run

CI_TIMES
