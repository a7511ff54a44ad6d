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
fielo_bias: constant-gm currents (front end, pump), one PTAT plus CTAT reference for both ring tails, vref
settle (from fielo_wake): holds the pump off, holds vctrl at vref and presets vavg through a follower
```

## Results

Every figure below is from the schematic (transistors, with estimated wire loads).
The ILRO has not been drawn yet, so nothing is from an extracted layout, and the
Verilog-A model does not exist yet.

All figures come from one CI run of `signoff run signoff/fielo.toml` on commit
515bd49, with every block as schematic transistors. "Worst" is the worst value over
the corners (or seeds) that the row covers. The two PLL rows come from
`signoff sim signoff/fielo.toml pll_step` at all five corners after its measurement
moved into `fielo/pll.py`; the overshoot agreed with the CI run within 0.04 %.

| row | figure | limit | worst | where | all values |
|---|---|---|---|---|---|
| 1 | frame bits right (`rx_frame.bits_correct`) | at least 16 of 16 | 16 | tt | 16 |
| 1 | wake line raised (`rx_frame.wake`) | 1 | 1 | tt | 1 |
| 2 | short frame bits right (`rx_short.bits_correct`) | at least 12 of 12 | 12 | every corner | 12 |
| 2 | the same, 5 mismatch seeds retrimmed | at least 12 of 12 | 12 | tt seeds 1 to 5 | 12 |
| front end | gain at 30 MHz (`fe_ac.gain_30_db`) | at least 34 dB | 40.7 dB | ff_hot | 40.7 to 42.5 dB |
| front end | gain at 40 MHz (`fe_ac.gain_40_db`) | at least 34 dB | 40.1 dB | ff_hot | 40.1 to 41.3 dB |
| front end | loop phase margin (`fe_loop.pm_deg`) | at least 60 deg | 73.7 deg | ss_hot | 73.7 to 81.1 deg |
| 3 | cycles locked at 30 MHz, 150 mV (`ilro_lock.cycles_30`) | at least 100 | 208 | ff_hot | 208 to 209 |
| 3 | cycles locked at 40 MHz, 150 mV (`ilro_lock.cycles_40`) | at least 100 | 235 | ss_hot | 235 to 238 |
| 4 | trim error at 27 C, 1.8 V (`ilro_trim.trim_err_mhz`) | at most 1.5 MHz | 1.03 MHz | ss | 0.35 to 1.03 MHz |
| 4 | the same, 30 mismatch seeds | at most 1.5 MHz | 1.30 MHz | tt seeds | 0.03 to 1.30 MHz |
| 4 | held drift over supply and temperature (`ilro_trim.held_err_mhz`) | at most 4.5 MHz | 2.49 MHz | ss | 1.43 to 2.49 MHz |
| 5 | bias settling after the ramp (`startup.bias_settle_us`) | at most 5 us | 0.83 us | ss_cold | 0 to 0.83 us |
| 5 | lock after the ramp (`startup.lock_us`) | at most 5 us | 0.83 us | ss_cold | 0.05 to 0.83 us |
| 6 | count against ngspice (`ilro_count.count_err_pct`) | at most 0.5 % | 0.082 % | ff_hot | 0.004 to 0.082 % |
| PLL | vctrl overshoot on a 30/40 MHz step (`pll_step.overshoot_pct`) | at most 30 % | 22.4 % | ss_cold | 19.1 to 22.4 % |
| PLL | cycles slipped on that step (`pll_step.slips`) | 0 | 1, not met | ss_cold | 0 at the other four corners |
| VCO | f at vctrl = 0.5 V (`vco_tune.f_low_mhz`) | at most 28 MHz | 23.5 MHz | ff_hot | 22.0 to 23.5 MHz |
| VCO | f at vctrl = 1.1 V (`vco_tune.f_high_mhz`) | at least 42 MHz | 43.4 MHz | ss_cold | 43.4 to 59.3 MHz |
| 7 | supply current while receiving (`rx_frame.idd_ua`) | at most 170 uA | 78.2 uA | tt | 77.7 uA analog plus 0.5 uA logic estimate |

The frame's smallest margin at a decision is 37.6 mV (vctrl - vavg at the fifth 0 of
the run of zeros), with 64 to 120 mV elsewhere. The logic's 0.5 uA in row 7 is the
plan's budget, an estimate, until the flow's power report exists. Still open, and
listed in `signoff/pending`: the slipped cycle at ss_cold, where the loop gain is
lowest, the ILRO's layout (so rows 1 to 4 and 6 are met on its
schematic only), the Verilog-A model and its agreement row, the logic bench, the
reset test and the OpenROAD flow, and three of the four planted faults. The one
planted fault (the trim tail's MSB and LSB legs swapped) is caught by
`trim_corners` at 2.03 MHz at ff_cold.

The frame of row 1 at tt, from the `rx_frame` run of the same CI run (schematic):

![vctrl, its average and the decisions](doc/rx_frame_tt.png)

## The ILRO layout

`layout/ilro.tcl` draws `fielo_ilro` in Magic from the kit's device generators (`make layout`
builds `build/layout/fielo_ilro.gds`, which is never committed). The 35 units of the tail mirror
(diode 4, base 16, legs 1, 2, 4 and 8) stand in a 5 x 7 common-centroid array with a ring of
dummies, each trim switch sits beside the spine of its leg, and the ring's three stages are drawn
alike, with the injection device beside n1, the node it drives.

![ILRO layout](doc/ilro_layout.png)

`signoff run signoff/ilro.toml` judges the drawn cell on its own: DRC in KLayout and in Magic's
full rules, LVS in netgen, a capacitance-only extraction, and one row on the extracted cell at the
five corners (the trim's reach, f(0000)/f(1000) at most 0.8). Its bounding box is 9335 um2 (a
figure only, not bound). In `signoff/fielo.toml` the ILRO has its layout, so every bench that
instantiates it simulates the extraction, the whole-receiver benches included.

The extracted ring first ran about 20 % slower than the schematic, because each ring node carries
10 to 12 fF of wiring. The ring's loads went from 2/3 to 2/2 in the schematic and the script
together, which put the trim search back near code 1000 at every corner.

## Using it

| command | what it does |
|---|---|
| `make run` | builds the logic for d_cosim, runs the row-1 frame at tt (`signoff sim signoff/fielo.toml rx_frame --corner tt`), prints the decided bits, the wake line and the supply current, and writes `doc/rx_frame_tt.png` |
| `make test` | runs the measurement tests (`pytest`), then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the ILRO in Magic into `build/layout/fielo_ilro.gds` |
| `make race` | the detector's race check at ff_cold with a 0.05 ns time step, into `doc/pll_race.md` |
| `make crossings`, `make nodeset`, `make ramp`, `make vco-seeds` | the corner crossings, the runs from vctrl at 0 V and at vdd, the 1 ms supply ramp and the VCO over 30 seeds, each into its section of `doc/crossings.md` |
| `make frames` | the preamble with frames that hold the longest runs of both polarities at tt, ss_hot and ff_cold, into `doc/frames.md` |

The project needs `signoff`, the sign-off tool installed on the design machines, with
ngspice (with XSPICE and `d_cosim`), Verilator, Magic, netgen, KLayout and the SKY130 PDK
under `$PDK_ROOT`.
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
| `signoff/` | the sign-off configurations (`fielo.toml` for the receiver, `ilro.toml` for the drawn ILRO), the specification's locked limits and the pending list |
| `tests/` | tests of the measurements, and planted faults in `tests/faults/` |
| `layout/` | the ILRO's Magic script and the picture script |
| `sweeps/` | the recorded sweeps outside CI: their configurations and `record.py`, which writes `doc/crossings.md` and `doc/frames.md` |
| `doc/` | the review table, the design notes, the recorded runs and the plots |

## How the benches work

Most benches are command benches run by `python3 -m fielo.bench NAME`. The driver
takes `benches/NAME.sp`, puts the corner's model header and the cell netlists that
`signoff` hands it in front, splices any `*@include` file, fills in the corner's
temperature and supply and the FSK phase breakpoints, runs ngspice, and prints the
figures that the deck echoes together with those that `fielo/post/NAME.py` measures
from the waveforms.

Every bench that needs a trim code searches for it itself, as the tester does: at
27 C and 1.8 V on the corner's process, a binary search of 1 us transients (four
steps and then the neighbouring code) keeps the code nearest 35 MHz. The search runs
in the bench's own ngspice session through `alterparam` and `reset`, so a mismatch
seed is retrimmed on its own devices. The bench then returns to the corner's
temperature and supply with the code held.

The whole-receiver benches start from the operating point. The bench asserts rst_n at
t = 0, the wake logic holds `settle` high for four clk_s cycles (to 7 us), and the
preamble starts at 10 us. clk_s rises 1 us into each 2 us bit. The run prints, at
every clk_s edge, vctrl - vavg, the pump's ripple on vctrl over two 30 MHz periods
around the edge and the decision. Its figures include the smallest margin at a
decision, the same less half the ripple there (`margin_net_min_mv`), vctrl - vref at
the end of settle and vavg - vctrl at release, and each block's supply current. The
block currents are read through a 0 V meter between each cell's vdd port and its
devices, which the driver places in the run's copy of the cell netlist (ngspice's
`.probe` does the same, but only for instances at the top level).

The driver fails a run whose operating point fell back to a transient one, and keeps
trtol at 7 where XSPICE instances would lower it. `--define NAME=VALUE` fills a
deck's `@NAME@` (the frame of `rx_frame`, the ramp of `startup`), and `--line` adds
a netlist line to the run's copy of a deck (the `.ic` of the runs that start from a
rail).

## Trim procedure

The tester trims each die once at 27 C and 1.8 V and then holds the code. With
`test_en` high, the ILRO's `cnt` output runs `fielo_count`, which counts its edges
while the 20 us gate is high (the gate reaches the count domain through two flops) and
shifts the 12-bit count out on `sdo`, MSB first.

1. Raise `test_en` and assert `rst_n` once at power-up.
2. Set `t[3:0]` (t3 is the MSB), raise the gate for exactly 20 us and lower it while
   `sclk` runs.
3. The count loads on the third `sclk` edge after the gate falls and comes out on
   `sdo` over the next 12 edges. The frequency is the count divided by 20 us, so one
   count is 50 kHz, well inside the trim step of about 1.3 MHz.
4. The count clears itself when the next gate rises, so no reset is needed between
   codes. The next code can be set and its gate raised as soon as the previous count
   has loaded, because the shift register holds it while the new gate counts.
5. Search as the benches do: start at 1000, keep each bit whose code leaves f at or
   below 35 MHz, compare the result with the next code up, and keep the code nearer
   35 MHz.

`ilro_count` runs exactly this for two codes after one reset and judges the second
count against ngspice's frequency.

## Cost of a run

The last CI run (`bash .ci/run` in a clean clone of commit e9b6f22, whose circuits
and benches equal those of 515bd49 and which repeated every figure above, on an
8-core machine) took 44 min of wall time and 330 CPU minutes, more than the
30 minutes aimed at. The whole-receiver runs dominate it. Each ran on one core while
eight ran at once. The longest was `rx_short` at ss_hot (28 min), then `rx_frame` at
tt (23.5 min) and the other `rx_short` runs (19 to 22 min each). A `pll_step` run took
about 4 min and an `ilro_trim` run under 1 min. On a machine with fewer cores the
run takes proportionally longer.
