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

The ILRO is drawn and extracted: every bench that contains it (marked "extracted" below)
simulates Magic's capacitance-only extraction of `layout/ilro.tcl`, and every other block
is its schematic, with estimated wire loads. The Verilog-A model, the logic bench, the
reset test and the OpenROAD flow are not built yet (see `signoff/pending`).

Every figure below comes from **CI 2b7ccc2**: the clean-clone run of `bash .ci/run` on
commit 2b7ccc2 on 2026-12-21 (8 cores, 85 minutes), which ended `SIGNOFF OPEN` for
`signoff/fielo.toml` (38 of 47 rows met, the other nine all in `signoff/pending`, and the
planted circuit fault caught) and `SIGNOFF PASS` for `signoff/ilro.toml` (DRC in KLayout
and Magic, LVS in netgen, extraction, the reach row and the planted layout fault). The
commits after it change comments, documents, the recorded sweeps' configuration and the
pending list's own rows (keys without a colon, which signoff does not judge).
"Worst" is the value nearest the limit, with the corner or seed where it fell.

| row | figure | limit | worst (where) | netlist |
|---|---|---|---|---|
| 1 | preamble and frame 00001111 at tt (`rx_frame.bits_correct`) | 16 of 16 | 16, smallest margin 29.9 mV | ILRO extracted |
| 1 | wake line raised (`rx_frame.wake`) | raised | raised | ILRO extracted |
| 2 | preamble and 0011 at every corner (`rx_short.bits_correct`) | 12 of 12 | 12 at all five; smallest margin 34.9 mV (ff_cold) | ILRO extracted |
| 2 | the same on 5 mismatch seeds at tt, each retrimmed | 12 of 12 | 12 on all five; smallest margin 39.7 mV (seed 2) | ILRO extracted |
| 7 | supply current at tt while receiving (`rx_frame.idd_ua`) | at most 170 uA | 85.5 uA, including the 0.5 uA logic estimate | ILRO extracted |
| front end | gain at 30 MHz (`fe_ac.gain_30_db`) | at least 34 dB | 41.0 dB (ff_hot) | ILRO extracted as load |
| front end | gain at 40 MHz (`fe_ac.gain_40_db`) | at least 34 dB | 40.4 dB (ff_hot) | ILRO extracted as load |
| front end | loop phase margin (`fe_loop.pm_deg`) | at least 60 deg | 77.7 deg (ss_cold) | ILRO extracted as load |
| front end | head sources' margin above saturation (`fe_ac.head_margin_mv`) | at least 0 | 76.0 mV (ss_cold) | schematic |
| 3 | cycles locked at 30 MHz, 150 mV (`ilro_lock.cycles_30`) | at least 100 | 203 (ff_cold) | extracted |
| 3 | cycles locked at 40 MHz, 150 mV (`ilro_lock.cycles_40`) | at least 100 | 234 (ss_hot) | extracted |
| 4 | trim error at 27 C, 1.8 V (`ilro_trim.trim_err_mhz`) | at most 1.5 MHz | 0.41 MHz (tt) | extracted |
| 4 | the same, 30 mismatch seeds | at most 1.5 MHz | 0.67 MHz | extracted |
| 4 | held drift over supply and temperature (`ilro_trim.held_err_mhz`) | at most 4.5 MHz | 1.21 MHz | extracted |
| ILRO | largest step between neighbouring codes (`ilro_trim.max_step_mhz`) | at most 2 MHz | 1.60 MHz (ff_cold) | extracted |
| ILRO | the same over the carry pairs, 30 seeds | at most 2 MHz | 1.83 MHz (seed 13) | extracted |
| 5 | bias settling after a 10 us ramp (`startup.bias_settle_us`) | at most 5 us | 1.40 us (ss_cold) | extracted |
| 5 | ILRO lock after the same ramp (`startup.lock_us`) | at most 5 us | 1.26 us (ss_hot) | extracted |
| 6 | count against ngspice, second of two codes (`ilro_count.count_err_pct`) | at most 0.5 % | 0.09 % | extracted |
| ILRO | trim reach f(0000)/f(1000) (`ilro_reach.reach`, `signoff/ilro.toml`) | at most 0.8 | 0.711 (ff_hot) | extracted |
| VCO | f at vctrl = 0.5 V (`vco_tune.f_low_mhz`) | at most 28 MHz | 25.4 MHz (ff_hot) | schematic |
| VCO | f at vctrl = 1.1 V (`vco_tune.f_high_mhz`) | at least 47 MHz | 50.4 MHz (ss_cold) | schematic |
| PLL | vctrl overshoot on a 30/40 MHz step (`pll_step.overshoot_pct`) | at most 30 % | 27.6 % (ss_hot) | schematic loop |
| PLL | cycles slipped on those steps (`pll_step.slips`) | 0 | 0 at every corner | schematic loop |
| detector | gain near zero phase error (`pfd_cp.gain_ua_per_cycle`) | 7 to 13 uA/cycle | 7.54 (ss_cold) to 12.1 | schematic |
| detector | dead zone (`pfd_cp.dead_zone_ns`) | at most 0.2 ns | 0.29 ns (ss_cold), **not met** | schematic |
| detector | usable range (`pfd_cp.range_cycles`) | at least 0.8 cycle | 0.8 (ss_cold) | schematic |
| detector | wrong or missing pulses from -1 to +1 cycle (`pfd_cp.pulse_errors`) | 0 | 1 (ff_cold), **not met** | schematic |
| settle | vctrl - vref at the end of settle, from the operating point and from either rail | at most 5 mV | 2.70 mV | schematic |
| settle | vavg - vctrl at release, the same starts | at most 5 mV | 1.38 mV; 3.85 mV over 30 seeds | schematic |
| settle | follower loop phase margin (`settle.follower_pm_deg`) | at least 60 deg | 86.7 deg (ff_cold) | schematic |
| slicer | input-referred offset with kickback (`slicer.offset_mv`) | within +/-15 mV | 7.7 mV (ff_cold) | schematic |
| slicer | the same over 30 seeds, mean +/- 3 sigma | within +/-15 mV | -5.6 to 10.8 mV | schematic |
| bias | ib_fe and ib_cp sigma/mean over 30 seeds (`bias_spread`) | at most 2.5 % | 1.87 % and 2.03 % | schematic |
| bias | ib_vco / ib_ilro sigma/mean over 30 seeds | at most 0.5 % | 0.47 % | schematic |

The whole-receiver runs also print each block's metered supply current: over the five
seeds at tt `rx_short` drew 85.1 to 91.1 uA (85.8 uA on the nominal devices).

### Open items

- **The detector's dead zone and one pulse.** The pulse-set detector's dead zone is
  0.29 ns at ss_cold (limit 0.2 ns), and at ff_cold it misses one up pulse at +0.95
  cycle, inside its blind zone near a whole cycle. Three detector designs were tried
  (design notes, "Demodulator"). Both rows stand in `signoff/pending`.
- **CI time.** The issue asks for 30 minutes on 8 cores. CI 2b7ccc2 took 85 minutes,
  77 of them in the receiver's benches, whose 196 runs add up to 607 core-minutes
  (`doc/run_times.md`): the eleven whole-receiver runs 274, `ilro_trim` on the corners
  and 30 seeds 90, `pll_step` at the 0.1 ns step it needs 76. Each whole-receiver run
  takes 22 to 29 minutes on one core for about 40 us of a receiver of 352 MOSFETs
  at a 0.25 ns maximum step. Thirty minutes would need
  about 240 core-minutes; what was cut here (KLU dropped for the sparse solver with
  bypass, and the held-code runs on the trim seeds) brought the run from a time-out
  at 115 minutes to 85.
- **Recorded sweeps.** Frames, starts from either rail and the corner crossings are made;
  the crossings found the ILRO out of lock at 30 MHz at one of them. The slow ramp and the
  VCO over 30 seeds are not made (see "Recorded sweeps").
- **Bias current.** The bias block draws 8.5 to 9.9 uA against its 8 uA budget, after
  the matched units were added.

## Recorded sweeps

Long sweeps are make targets outside CI. `sweeps/record.py` runs each through `signoff
sim` and writes what it printed, failures included, into its own section of
`doc/crossings.md` or `doc/frames.md` (generated, with the command and its run time).
Frames, starts from a rail, crossings and the race ran on the circuits of CI 2b7ccc2; the
VCO over 30 seeds and the slow ramp ran on commit 2e7baf4, whose circuits are the same
(it changed only the trim search's last step, which finds the same codes). In all of them
the ILRO is extracted and every other block is its schematic. The frames and rail starts
ran with the wake detector before its settle-edge fix (design notes, "Logic"), which
changes nothing for a preamble that starts at 10 us; they were not run again.

- **Frames** (`make frames`, `doc/frames.md`): the preamble with 00001111 (the wake
  code), 11110000 and 01100110 at tt, ss_hot and ff_cold. Every frame was decided 16 of
  16, and wake rose for the wake code only. The smallest margin was 23.0 mV, with the
  wake code at ff_cold (21.7 mV net of half the pump ripple).
- **Start from a rail** (`make nodeset`, in `doc/crossings.md`): `rx_short` with vctrl
  forced to 0 V and to vdd for the operating point, at tt, ss_cold and ff_hot. All six
  decided 12 of 12; smallest margin 43.2 mV (tt), 54.7 mV (ss_cold) and 44.5 mV
  (ff_hot); vctrl ended settle within 3.3 mV of vref and vavg within 5.0 mV of vctrl
  (ff_hot, from vdd).
- **Corner crossings** (`make crossings`, in `doc/crossings.md`): each block's benches at
  ss with 1.62 V and 0 C on nominal resistors and capacitors, ff with 1.62 V and 85 C
  on low ones, ss with 1.62 V and 0 C on low ones, and ff with 1.98 V, 85 C and high ones. Every
  row was met there (for example front-end gain 39.0 dB, head margin 34.3 mV, PLL
  overshoot 25.4 % with no slip, VCO 26.2 MHz at 0.5 V and 52.3 MHz at 1.1 V, trim step
  1.67 MHz, slicer offset 6.7 mV), except one: at ff, 1.98 V, 85 C with high resistors
  and capacitors the ILRO does not hold lock to the 150 mV 30 MHz tone (1 cycle, against
  209 at the other crossings). It is in `signoff/pending` and the design notes.
- **Slow supply ramp** (`make ramp`, in `doc/crossings.md`): the start-up bench on a
  1 ms supply ramp at ss_cold and ff_hot, run on commit 2e7baf4 with the bench's 0.2 ns
  step (about 2.5 CPU-hours a run, so the bench driver's time-out is raised to 240
  minutes for it). At both corners the bias current was within 5 % of its final value
  when the ramp ended, and the ILRO held lock to the 150 mV 40 MHz tone from 0.052 us
  (ss_cold) and 0.054 us (ff_hot) after it (limits 5 us).
- **VCO over 30 seeds** (`make vco-seeds`, in `doc/crossings.md`): `vco_tune` on 30
  seeds at ss_cold and ff_hot, each retrimmed, run on commit 2e7baf4 (the circuits of
  this landing; ILRO extracted for the trim search, VCO schematic). The slowest seed
  reached 48.69 MHz at vctrl = 1.1 V at ss_cold (at least 47), and the fastest ran at
  27.55 MHz at 0.5 V at ff_hot (at most 28), so both ends hold over the VCO's own
  mismatch, the low end by 0.45 MHz.
- **Detector race** (`make race`, `doc/pll_race.md`): the step at ff_cold on the final
  loop, with a 0.05 ns maximum step and with `pll_step`'s own 0.1 ns: vctrl stays within
  21.3 mV of its mean and 3.4 mV averaged over a 40 MHz period after the step, with no
  slip (limits 50 mV, 10 mV and none).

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
together, which put the trim search back in the middle of its range (0100 at ff, 0111 at tt and
1010 at ss).

## Using it

| command | what it does |
|---|---|
| `make run` | builds the logic for d_cosim, runs the row-1 frame at tt (`signoff sim signoff/fielo.toml rx_frame --corner tt`), prints the decided bits, the wake line and the supply current, and writes `doc/rx_frame_tt.png` |
| `make test` | runs the measurement tests (`pytest`), then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the ILRO in Magic into `build/layout/fielo_ilro.gds` |
| `make flow` | runs `fielo_logic` through the stock OpenROAD flow on sky130hd into `build/flow` and prints its routing violations, setup and hold slack at the slow and fast corners and its power at tt |
| `make race` | the detector's race check at ff_cold with a 0.05 ns time step, into `doc/pll_race.md` |
| `make crossings`, `make nodeset`, `make ramp`, `make vco-seeds` | the corner crossings, the runs from vctrl at 0 V and at vdd, the 1 ms supply ramp and the VCO over 30 seeds, each into its section of `doc/crossings.md` |
| `make frames` | the preamble with frames that hold the longest runs of both polarities at tt, ss_hot and ff_cold, into `doc/frames.md` |

The project needs `signoff`, the sign-off tool installed on the design machines, with
ngspice (with XSPICE and `d_cosim`), Verilator, Icarus Verilog, Yosys, OpenROAD with the
stock OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout and the SKY130 PDK
under `$PDK_ROOT`.
`.ci/run` installs the Python packages (`pytest`, `numpy`, `matplotlib`) and the
system packages it uses. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. Until every row is met the run ends `SIGNOFF OPEN`, and what is still open
stands in `signoff/pending`, which CI prints.

## Layout of the repository

| path | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the top `fielo_rx` in `ip/rx.spice` |
| `rtl/` | the wake detector, the test-mode counter and their top `fielo_logic` in SystemVerilog, with the d_cosim wrappers |
| `benches/` | ngspice decks, and the logic's self-checking testbench and reset test; `benches/include/` holds the trim search and the whole-receiver netlist they share |
| `fielo/` | the bench driver, the waveform measurements, the logic's and the flow's runners and the datasheet generator (Python) |
| `flow/` | the OpenROAD flow's configuration and constraints for `fielo_logic` |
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
27 C and 1.8 V on the corner's process, a binary search of four 1 us transients keeps
the code nearest 35 MHz. The neighbouring code it compares at the end is always one
that a step ran and rejected, so its frequency is taken from that step. The search runs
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
3. The count loads on the third `sclk` edge after the gate falls, which puts its MSB
   on `sdo`, and the next 11 edges shift out the rest. The frequency is the count divided by 20 us, so one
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

`doc/run_times.md` (generated by `sweeps/run_times.py` from the run folders) gives the
wall time of every bench in CI 2b7ccc2: 85 minutes for the whole `.ci/run` on 8 cores,
77 of them in `signoff run signoff/fielo.toml`, whose runs add up to 607 core-minutes.
Every run is one ngspice thread, so the core-minutes are the CPU time, a little inflated
where recorded sweeps ran beside it at the lowest priority. The longest are the
whole-receiver runs (`rx_short` 22.5 to 27.7 minutes, `rx_frame` 29.0), `pll_step`
(14 to 16), `ilro_count` (8), `ilro_lock` and `vco_tune` (7 to 8); an `ilro_trim` run
takes 6 minutes at a corner and 2 to 3 on a seed, a `slicer` run 30 s. `signoff run
signoff/ilro.toml` (DRC, LVS, extraction and the reach row) takes about a minute.
