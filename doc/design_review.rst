Design review of the Fielo plan
===============================

The plan was reviewed before any circuit was drawn, by reading and hand calculation
against the specification and its locked limits. Each finding below carries its
failing case, its severity, the fix taken into the plan, and the bench, row or
recorded run that covers it. Where the covering run comes later, the row stands in
``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Every 0 bit (30 MHz) at every corner: the VCO tail copied the ILRO's trimmed
       tail and Ictrl only adds current, so the VCO could not run below about 35 MHz.
     - blocker
     - The VCO's fixed tail is 0.6 to 0.7 of the ILRO's trimmed tail and follows the
       code; Ictrl adds the rest.
     - ``vco_tune`` with rows ``vco_low`` and ``vco_high`` at every corner,
       ``pll_step`` in both directions, ``rx_short`` at every corner.
   * - R2
     - ss_hot and ff_hot with the code found at 27 C and 1.8 V: a beta-multiplier
       tail drifts the held frequency to 39 to 52 MHz.
     - blocker
     - The ILRO and VCO tails come from a temperature-compensated reference in
       ``fielo_bias``, set on the ring's frequency. The front end keeps a
       constant-gm current.
     - ``ilro_trim`` (``held_drift`` at every corner), ``ilro_lock`` at ss_hot and
       ff_hot; ``make crossings`` (``doc/crossings.md``), where the ILRO misses its
       30 MHz lock at ff, 1.98 V, 85 C with high passives (in ``signoff/pending``).
   * - R3
     - Rows 1 and 2 from the operating point: vctrl and its average start at a rail
       or float, and the early preamble bits are decided wrong.
     - blocker
     - A settle phase of four clk_s cycles after reset holds vctrl at ``vref`` and
       bypasses the average's resistor. Benches start the preamble 2 us after it.
     - ``rx_frame`` and ``rx_short`` from the operating point, printing vctrl - vavg
       at each clk_s edge and the idle decisions. ``make nodeset`` records the runs
       that start from vctrl at 0 V and at vdd.
   * - R4
     - Every bit change, worst at ss: with C1 = 50 pF the loop slipped 1.2 to 1.5
       cycles on a 10 MHz step.
     - serious
     - Icp 10 uA, C1 10 pF, R1 28 kohm, C2 1 pF: wn about 7e6 rad/s, zeta about 1.
     - ``pll_step`` at every corner in both directions, with rows
       ``pll_stability`` and ``pll_slips``.
   * - R5
     - The whole ``signoff run``: about 80 benches each need a trim search, which a
       tester-style count would make about 1500 CPU minutes.
     - serious
     - Binary search of four 1 us transients in one ngspice session; the
       neighbouring code is always one that a step rejected, so its frequency is
       taken from that step.
     - The per-bench times of the CI run, recorded in the README.
   * - R6
     - Row 7 at tt: the pump's standing current and the counter's flops were missing
       from the budget, and logic in d_cosim draws nothing.
     - serious
     - The pump is budgeted at 15 uA, the counter's clock is gated by ``test_en``,
       and row 7 adds the logic's current as an estimate.
     - ``rx_frame`` prints the analog current and the logic estimate, which is the
       flow's power report at tt in receive mode (``logic_flow``: 1.50 uW, 0.83 uA at
       1.8 V), carried into the bench as a constant because benches share no results.
   * - R7
     - The readout clock was not declared to the flow, and loading the count across
       domains had no order.
     - minor
     - ``sclk`` is a clock in its own asynchronous group, the gate is false-pathed
       into its synchroniser, and the register loads on the first sclk edge after
       the synchronised gate falls.
     - ``ilro_count`` reads the count out through that path. ``logic_flow`` times
       the three clocks in asynchronous groups (rows ``logic_route``, ``logic_setup``,
       ``logic_hold``), and ``logic_tb`` reads counts with the first sclk edge 1 ns
       before and 1 ns after the gate falls (row ``logic_bench_failures``).
   * - R8
     - A die at the drift limit after a long idle, with -10 mV of slicer offset,
       decides the first 1 as 0 and misses the wake.
     - serious
     - R2 and R3 leave the first bit at least 40 mV. The wake still matches all 16
       bits.
     - ``make ber`` (Recorded curves, Bit errors on the model): 1 ms of idle on the
       model at every corner, then the preamble and wake code at -45 dBm, with the
       ring free-running at 30.5, 33.8, 36.2 and 39.5 MHz and the slicer offset at
       -20, 0 and +20 mV. The fix does not hold at the drift limit: at 39.5 MHz the
       first 1 keeps 4.1 to 7.7 mV, and with -20 mV of offset the wake is missed at
       every corner (row ``idle_wake``, open in ``signoff/pending``). At 36.2 MHz,
       about the largest drift measured, every case wakes, the first 1 keeping at
       least 16.2 mV at -20 mV of offset.

Review of the first landing and its repairs
-------------------------------------------

The first whole receiver was read as a designer would (netlists, benches, the logs
and waveforms of a clean-clone CI run), and the planned repairs were reviewed once
more by hand calculation with the kit's mismatch constants. D1 to D10 come from the
first reading and D11 to D14 from the second.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The tester's search at tt: the count accumulated across gates after one reset
       (700, then 1399 at 35 MHz), so the search ended near 30 MHz.
     - blocker
     - ``fielo_count`` clears its count when the synchronised gate rises.
     - ``ilro_count`` counts two codes after one reset and row ``count_agreement``
       judges the second count.
   * - D2
     - ``ilro_trim`` at ss: a 3.05 MHz step at the MSB carry, because legs of
       different widths carry different current densities.
     - serious
     - Diode, base and legs from one 1/2 unit device, each unit its own instance,
       switches scaled with their legs, drawn in common centroid.
     - ``ilro_trim`` measures all 16 codes at every corner and the carry pairs on 30
       seeds; rows ``trim_step_corners`` and ``trim_step_mismatch`` (at most 2 MHz).
   * - D3
     - ff_cold after a settled step: the dynamic arming nodes of the first detector
       were left mid-rail by a short reset and raised a false up pulse; one cycle
       slipped on each step at ss_cold.
     - serious
     - A detector on static latches whose set is a 1 ns pulse of the input, with a
       self-timed reset, and C1 raised to 12.5 pF for overshoot margin.
     - ``pll_step`` at every corner at a 0.1 ns maximum step, which resolves the
       locked edges at the fast corners (rows ``pll_stability`` and ``pll_slips``),
       ``pfd_cp`` (rows ``pfd_gain``, ``pfd_dead_zone``, ``pfd_range``,
       ``pfd_pulses``), and ``make race`` (``doc/pll_race.md``). The dead zone at
       ss_cold and one missed pulse near a whole cycle at ff_cold were the bench's
       0.25 ns step; at 0.05 ns both rows are met at every corner (scratch runs on
       564ea71, design notes, "Demodulator"). The same
       reset race slipped a cycle in ``rx_short`` at ff_cold at a 0.25 ns step once the
       squelch and correlator joined the chain, so ``rx_short`` runs its ff corners at
       0.125 ns (design notes, "Benches and simulator").
   * - D4
     - Settle at tt: the bypass put the average's 10 pF on vctrl and vref could not
       hold vctrl against the pump.
     - serious
     - The pump is held off while settle is high, one follower drives vctrl to vref
       and another presets vavg, with the current to slew the loop filter and the
       average from either rail within the settle phase.
     - ``settle``, ``settle_from_low`` and ``settle_from_high`` at every corner
       (rows ``settle_hold``, ``settle_preset``, ``settle_stability`` and the
       ``*_from_0v`` and ``*_from_vdd`` rows).
   * - D5
     - The slicer's kickback lands on 1 pF at vctrl and 10 pF at vavg, outside the
       offset budget's accounting; vctrl carries pump ripple at each decision.
     - suspected
     - Measured with the receiver's own source impedances; no resizing was needed.
     - ``slicer`` at every corner and over 30 seeds (rows ``slicer_offset`` and
       ``slicer_offset_mismatch``); the whole-receiver benches print the ripple and
       the net margin at each decision.
   * - D6
     - ss_cold: the front end's head sources 72 mV across against 91 mV of saturation
       voltage, so supply noise reaches the injection node.
     - serious
     - Low-threshold 1.8 V NMOS in both stages lowers the self-bias point.
     - ``fe_ac`` prints the head margin (row ``fe_head_margin``) and the supply
       rejection at 35 MHz.
   * - D7
     - ``rx_short`` at tt on seeds 1 and 2 drew 87.9 and 85.9 uA against 78.2 uA.
     - serious
     - The beta multiplier and its output mirrors were in moderate inversion on
       small devices; they are now large units in strong inversion.
     - ``bias_spread`` over 30 seeds (rows ``bias_fe_spread``, ``bias_cp_spread``,
       ``tail_ratio_spread``); the whole-receiver benches print each block's metered
       current on every seed.
   * - D8
     - At tt, ff_cold and ff_hot the operating point needed source stepping; a
       fallback to a transient operating point would pass silently.
     - minor
     - The bench driver fails any run whose operating point fell back to a
       transient one.
     - Every command bench, through ``fielo/bench.py`` and its test.
   * - D9
     - Decoding was shown only for the frames of rows 1 and 2.
     - serious
     - A recorded run over frames with the longest runs of both polarities.
     - ``make frames`` (``doc/frames.md``).
   * - D10
     - CI took 46 minutes, half of it because XSPICE instances lower trtol to 1.
     - serious
     - ``set xtrtol=7`` in every run's ``.spiceinit``; the whole-receiver decks
       use ngspice's sparse solver with device bypass in place of KLU, the trim
       seeds skip the held-code runs that only the corners judge, the trim search
       runs four transients instead of five, and the step bench is a quarter shorter.
     - The CI time in the README and ``doc/run_times.md``: 64 minutes on 8 cores in
       the clean-clone run of 8d6a8aa, with the model, the logic and two more faults
       added, so the 30-minute aim is not met. Its runs add up to 404 core-minutes,
       184 of them in the eleven whole-receiver runs (15 to 20 minutes each), whose
       time points are bound by the 0.25 ns step (design notes, "Benches and
       simulator").
   * - D11
     - The VCO at ss_cold reached 43.4 MHz at 1.1 V with no margin for its own
       mismatch, and its reference came from separate legs.
     - serious
     - The VCO's tail uses the ILRO's unit under a six-unit diode (4/6), fed from
       the same summed reference through identical units; a stronger control device
       gives 50 MHz at 1.1 V at ss_cold.
     - Rows ``vco_high`` (at least 47 MHz) and ``vco_low`` at every corner,
       ``tail_ratio_spread``; ``make vco-seeds`` over 30 seeds at ss_cold and ff_hot
       (``doc/crossings.md``): 48.69 MHz at 1.1 V and 27.55 MHz at 0.5 V at worst.
   * - D12
     - A switched settle could neither hold vctrl against the pump nor join vavg to
       it without loading the loop; transmission gates barely conduct at ss_cold.
     - serious
     - As D4, with an NMOS-input follower on vavg only while settle is high.
     - ``settle`` (row ``settle_preset_mismatch`` over 30 seeds); the whole-receiver
       benches print vctrl - vref at the end of settle and vavg - vctrl at release.
   * - D13
     - The repairs as first planned would have taken CI to 41 to 53 minutes.
     - serious
     - The race check and long sweeps are make targets; all 16 trim codes only at
       the corners; frequency transients of 1 us; one ramp a slicer run.
     - The CI time in the README.
   * - D14
     - The planted trim fault patched the ILRO's schematic, which the benches no
       longer simulate once it is drawn.
     - serious
     - The MSB and LSB switch gates swapped in ``layout/ilro.tcl`` is the layout
       fault, caught by LVS; the circuit fault moved to the VCO's tail diode, caught
       by ``vco_low``.
     - ``signoff run`` on both configurations (check ``faults``).

Review of the built specification and of the work beyond it
-----------------------------------------------------------

Once every locked row was met, the receiver was read as a wake-up receiver in an SoC
(netlists, logic, records, and whole-receiver runs with frames, corners, levels and
supplies that no bench of the project used), and the plan for the work beyond the
specification was reviewed once more. D15 to D22 come from the first reading and D23 to
D27 from the second. D19, D20, D26 and D27 concern the injection and the model's lock
edges; they stand below with what covers them today.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D15
     - Any die in idle: the slicer decides on noise (46 to 52 % ones at zero
       offset on the model), and the sliding 16-bit match would fire about 7.6 times
       a second.
     - blocker
     - A squelch (``fielo_sq``), a carrier detect on the front end's output, passes
       decisions to the correlator only while a tone is there; the false-wake rate is
       computed from measured idle statistics and the correlator's combinatorics.
     - Rows ``squelch_idle_margin`` and ``squelch_signal_margin`` at every corner
       and over 30 seeds at tt; ``rx_idle`` at ss_hot (rows
       ``rx_idle_squelch_margin``, ``rx_idle_carrier``); rows
       ``false_wakes_day_worst`` and ``false_wakes_day_default`` on the model bench at
       every corner.
   * - D16
     - Other traffic forms the wake code across a frame boundary (34 of the 70
       balanced codes are exposed).
     - serious
     - The correlator is frame-aligned: the word starts at the first repeated bit
       after the alternating bits and is compared once.
     - ``logic_tb``: every ordered pair of other balanced codes, back to back with
       their preambles, against each word that begins with 0, at every alternating
       setting from 4 to 8 and at the largest allowed errors, none waking (row
       ``logic_bench_failures``).
   * - D17
     - After a long idle at the drift limit the first preamble bit is lost and the
       wake is missed (model, 39.5 MHz, -20 mV of offset).
     - serious
     - A preamble that lost its first bit still has seven alternating bits, and the
       default needs six.
     - ``make ber``'s long idle (row ``idle_wake``), and ``logic_tb``'s wake frame
       with its first bit flipped at every setting up to seven bits.
   * - D18
     - The average droops about 30 mV over 0000 at ff_cold, so a longer word with
       runs would fail.
     - serious
     - ``hold`` opens the average's resistor from the alternating bits' end to the
       word's end (a transmission gate in ``fielo_avg``).
     - Rows ``hold_step`` and ``hold_drift`` (``settle``, at most 2 mV over 128 us);
       ``make words``: a 32-bit word with runs of eight at tt and ff_cold.
   * - D19
     - Transistors lose bits at -56 dBm at tt where the model decodes to -61 dBm;
       the ring's lower lock edge is weak.
     - serious
     - A push-pull injection pair on the ring's n1 (an NMOS and a PMOS, each resting
       at 2 uA), and a model whose ring pulls down to its lower lock edge and up to its
       upper one, each fitted against amplitude from the model bench's chirps.
     - Partly: at 100 mV from 5 kohm the ring locked from 18.9 to 25.2 MHz up to 46.0 to
       49.3 MHz over the five corners (``make lock-range`` at commit dbec7de,
       ``doc/curves.md``); row ``model_agreement`` in CI. The crossing at ff, 1.98 V, 85 C with high
       resistors and capacitors held 208 cycles of the 30 MHz tone in a ``signoff sim``
       run, so ``crossing-ilro-lock-30`` left ``signoff/pending``. ``make sensitivity``
       and ``make crossings`` have not been run on the pair.
   * - D20
     - At -15 dBm at ss_cold the loop falls to 0 V on every 30 MHz bit.
     - serious
     - The front end's second stage is clamped about a replica of its bias point, so
       inj stays within about 0.8 V peak to peak, and the push-pull pair does not
       rectify.
     - ``rx_strong`` at ss_cold (row ``decode_strong``, -15 dBm); ``make levels``
       (-35, -25 and -15 dBm at every corner, ``doc/frames.md``) is built but not yet
       run whole.
   * - D21
     - Decisions move by up to 11 mV with the time step.
     - minor
     - Margins are quoted net of half the ripple; one run at ff_cold with a
       0.125 ns step beside the 0.25 ns one.
     - ``make frames-step`` (part of ``make frames``, ``doc/frames.md``).
   * - D22
     - The datasheet named a folder of the machine that made it.
     - minor
     - The generator names the run and the run folder as the clone names it.
     - ``tests/test_datasheet.py``.
   * - D23
     - A match on the preamble's last bits cannot say where the word starts, and a
       traffic code beginning with 1 carries the alternation on.
     - serious
     - The word starts at the first repeated bit (a 0) after at least N alternating
       bits; a run of nine or more is a preamble followed by another station's word,
       whose bits are let pass.
     - ``logic_tb``'s traffic case against a reference that takes the alignment from
       the stimulus.
   * - D24
     - A squelch on vctrl would see up to 40.7 mV of pump ripple, and a short idle
       check cannot fail.
     - serious
     - The squelch is a carrier detect on the front end's output, which carries no
       pump ripple; its bar is a window at every corner, and the idle run prints a
       margin.
     - As D15.
   * - D25
     - With two allowed errors 16 of the other 69 codes wake an 8-bit word.
     - serious
     - The allowed errors are capped at 1 at every length, because a longer word may
       hold a code and the preamble byte; the false-wake rows take the worst setting
       the pins allow.
     - ``logic_tb`` (an uncapped copy at two errors wakes on traffic at every
       length); ``false_wakes_day_worst``.
   * - D26
     - A 3 dB grid cannot show a 2 dB agreement of sensitivities.
     - serious
     - Bisection of both views to 0.5 dB (``make sensitivity``).
     - Built, not yet run whole: ``make sensitivity`` bisects the wake frame on the
       whole receiver and on the model at tt, ss_cold and ff_hot.
   * - D27
     - The VCO copies the ring's loading and would drift from a changed ILRO.
     - serious
     - Every injection device added to the ring gets its off copy in the VCO: an
       off 16/0.5 PMOS on the VCO's n1 beside the NMOS copy.
     - Rows ``vco_low``, ``vco_high``, ``bias_spread`` and the settle rows in CI.

Suspected, not shown
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - item
     - check
   * - Start-up on a 1 ms supply ramp at ss_cold and ff_hot
     - ``make ramp`` (``doc/crossings.md``): bias settled at the ramp's end and lock
       0.054 us after it at worst. ``startup`` covers the 10 us ramp in CI.
   * - False wakes in a long idle
     - Shown (D15). The squelch keeps idle decisions from the correlator, and the
       model bench computes the false wake-ups a day (rows ``false_wakes_day_worst``
       and ``false_wakes_day_default``); ``make ber``'s long idle (row
       ``idle_false_wakes``).
   * - Phase margin of the second front-end stage with a 150 to 250 fF input node
     - ``fe_loop`` reports each stage's margin with the ILRO as its load.
   * - StrongARM input pair near Vtn at the low end of vctrl at ss_cold
     - ``rx_short`` at ss_cold; the slicer's input pair choice is noted in its cell.
   * - The average's time constant from 7.6 to 12.7 us over res and cap corners
     - ``rx_short`` at the ss and ff corners.
   * - The binary trim tail's mid-code step
     - ``ilro_trim`` prints the largest measured step between neighbouring codes.
   * - A whole chain nearer 200 than 150 MOSFETs
     - The CPU time of ``rx_frame`` recorded in the README.
   * - The lock range after extraction
     - ``ilro_lock`` at every corner runs on the extracted ILRO. The extracted ring
       first ran 20 % slow, and the ring loads were resized with the layout.
   * - The unit array's larger tail-node capacitance
     - ``ilro_trim`` and ``ilro_lock`` on the extraction.
   * - The trim range at the fast end
     - ``ilro_trim`` prints every code's frequency at every corner.
   * - The static-latch detector's blind zone at ss_cold
     - ``pfd_cp`` prints the usable range (row ``pfd_range``, at least 0.8 cycle).
   * - The first 1 after release when held error and trim error add
     - The whole-receiver benches print the net margin at every decision.
   * - Trim figures read before the ring settles
     - In CI 115a02c at tt, ``ilro_trim`` read code 1001 at 34.90 MHz, 0.25 to 0.7 us
       into its transient; ``ilro_count``'s 20 us count read 34.65 MHz. The datasheet
       and README mark ``ilro_trim``'s rows.
