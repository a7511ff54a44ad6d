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
       ff_hot; the corner crossings are a later recorded run.
   * - R3
     - Rows 1 and 2 from the operating point: vctrl and its average start at a rail
       or float, and the early preamble bits are decided wrong.
     - blocker
     - A settle phase of four clk_s cycles after reset holds vctrl at ``vref`` and
       bypasses the average's resistor. Benches start the preamble 2 us after it.
     - ``rx_frame`` and ``rx_short`` from the operating point, printing vctrl - vavg
       at each clk_s edge and the idle decisions. The ``.nodeset`` runs at 0 V and at
       vdd are pending.
   * - R4
     - Every bit change, worst at ss: with C1 = 50 pF the loop slipped 1.2 to 1.5
       cycles on a 10 MHz step.
     - serious
     - Icp 10 uA, C1 10 pF, R1 28 kohm, C2 1 pF: wn about 7e6 rad/s, zeta about 1.
     - ``pll_step`` at every corner in both directions, with rows
       ``pll_stability`` and ``pll_slips``. One cycle still slips at ss_cold, so
       ``pll_slips`` is pending.
   * - R5
     - The whole ``signoff run``: about 80 benches each need a trim search, which a
       tester-style count would make about 1500 CPU minutes.
     - serious
     - Binary search (four steps and the neighbouring code) of short transients in
       one ngspice session.
     - The per-bench times of the CI run, recorded in the README.
   * - R6
     - Row 7 at tt: the pump's standing current and the counter's flops were missing
       from the budget, and logic in d_cosim draws nothing.
     - serious
     - The pump is budgeted at 15 uA, the counter's clock is gated by ``test_en``,
       and row 7 adds the logic's current as an estimate.
     - ``rx_frame`` prints the analog current and the logic estimate. The flow's
       power report is pending.
   * - R7
     - The readout clock was not declared to the flow, and loading the count across
       domains had no order.
     - minor
     - ``sclk`` is a clock in its own asynchronous group, the gate is false-pathed
       into its synchroniser, and the register loads on the first sclk edge after
       the synchronised gate falls.
     - ``ilro_count`` reads the count out through that path. The flow and the logic
       bench case with both orders are pending.
   * - R8
     - A die at the drift limit after a long idle, with -10 mV of slicer offset,
       decides the first 1 as 0 and misses the wake.
     - serious
     - R2 and R3 leave the first bit at least 40 mV. The wake still matches all 16
       bits.
     - The model's long-idle wake runs, pending with the model.

Suspected, not shown
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - item
     - check
   * - Start-up on a 1 ms supply ramp at ss_cold and ff_hot
     - A recorded make target, pending. ``startup`` covers the 10 us ramp.
   * - False wakes in a long idle
     - The model's long-idle run, pending with the model.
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
