Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They worked
concrete cases by hand, and nothing was simulated in the review. A second reading of the plan added two more
cases. The first cut of the whole converter was then read as a design review reads it, with short simulations of
its netlists at single corners, and its findings form the second table. Each row gives the failing case, its
severity, the fix taken into the design, and the bench or test that covers it. A row whose cover is not built yet
is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 26 12 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A NAND SR stage after a PMOS StrongARM reads 1 on both outputs during every reset, so the encoder sees 1111
       for half of each period and the register samples on the edge that starts the collapse.
     - Codes, monotonic and DNL rows
     - Cross-coupled NOR SR stage, which holds on two low inputs.
     - Row ``latch_hold`` (no change of ``q`` or ``qb`` while ``clk`` is low) at every corner, and ``ramp`` at every
       corner.
   * - The sequencer clock stops with ``en``, so ``valid`` is still high at the next enable while the taps recover.
     - Blocks ``valid_after_code``
     - ``en`` low clears every sequencer flop at once, a synchroniser with its first input tied high releases the
       counter, and isolation gates hold ``valid`` low while ``en`` is low.
     - ``sequencer_bench`` with the clock gated by ``en``: three frames, the second 20 ns after power-down, a
       sweep of ``en`` against the clock, ``en`` low for 3, 1.2 and 0.8 ns (the last inside a clock-low phase),
       ``valid`` checked 0.1 ns after every change of ``en`` and against a counting model every period. Also
       ``wakeup`` at every corner, whose second wake follows 20 ns of power-down (row ``valid_after_code``).
   * - The planted narrow-input-pair fault cannot move the model yield below 99 %.
     - Every sign-off run would fail
     - The planted slip is one ladder segment drawn twice as long.
     - Fault ``long_segment``, caught by ``model_yield`` at ss_cold and ss_hot, and a model test at 3.5 mV of
       offset sigma.
   * - Power-down leakage at ff_hot adds up to 1.5 to 8 uA against 2 uA.
     - Blocks ``powerdown_current``
     - The off-current was measured first (``leakage`` bench), the ladder switch is 20 ohm, the latches, encoder
       and register sit on a switched rail behind a header, and the outputs pass isolation gates on ``vdd``. The
       first cut put two devices off in series on every analog path. The power-down state of the second table
       replaced the second device with pull-downs to ``vss``, so the preamp tails and the bias driver have one
       device off each, sized from the same measurement.
     - ``powerdown`` at every corner, the sequencer's cells included.
   * - The preamp load voltage followed ``vdd`` and the thresholds, leaving the tap-1 input pair with under
       30 mV of drain voltage at ff_hot.
     - Rows at ff_hot, preamp gain
     - A replica-bias loop holds the load voltage at ``tap13`` at every corner.
     - ``bias_loop`` (row ``bias_stability``), rows ``preamp_gain``, ``preamp_bandwidth`` and
       ``preamp_drain_margin`` at taps 1 and 15, and ``ramp`` at ff_hot.
   * - The CI run does not fit its time with slow ramps for the offset.
     - 30-minute aim
     - The offset is found by bisection in one run, benches save only the nodes they measure, and every bench
       has a measured time.
     - The CI log and the CPU-time table in the README.
   * - The offset budget left out kit mismatch terms (current factor, length, width, loads).
     - ``offset_sigma``
     - Every kit term is budgeted, 2.1 mV at the worst 1.08 V point, with an input pair of 6 to 8 um2.
     - ``offset`` at tt, ss_cold and ss_hot with the kit's mismatch models. The 300-sample run is not done yet.
   * - A netted power-down current hides the ladder: 183 uA out of ``vrefp`` comes back into ``vrefn``.
     - Minor
     - ``current_ua`` adds the supply current, the current out of ``vrefp`` and any current out of ``vrefn``.
     - ``test_reference_current_is_never_netted``, and the planted ladder-switch fault, which reads 194 uA at
       ff_hot and fails ``powerdown_current``.
   * - Paths through a control inverter have five stages, so the control steps are the slowest and a trim on
       0000 to 1111 alone misses them.
     - Minor
     - ``encoder_delay`` also runs the four control steps, and the delay inverters are trimmed on the worst.
     - ``encoder_delay`` at ss_cold and ss_hot, ``skew_ps`` over every step.
   * - The offset bisection could test a different mismatch sample at every step if each step reloaded the
       netlist, which makes the sigma read low.
     - ``offset_sigma`` could pass wrongly
     - The search steps the input source with ``alter`` and never reloads, so every decision is taken on one
       sample.
     - Row ``offset_repeatable``: the bench searches twice in one run and prints the difference.
   * - The encoder delay measured on a bench without the switched rail misses the rail droop of 15 latch
       decisions, about 10 % of delay at the slow corner.
     - ``encoder_delay``
     - ``encoder_delay`` feeds the 15 latches, the encoder and the register from the switched rail through the
       real header and its decoupling. The header and its 9.6 pF are held to a droop budget of 5 % of the
       supply at the slow corners.
     - ``encoder_delay`` at ss_cold and ss_hot, and row ``rail_droop`` on the droop it prints.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 26 12 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Power-down leaves nodes to leakage. At ss_cold with ``en`` low and the input at 0 or 0.05 V no operating
       point exists, and ``vddsw`` rests anywhere from 0.06 to 0.37 V, so every wake starts from an accident of
       leakage.
     - Serious
     - ``vddsw`` is discharged by an NMOS on the inverted enable, the preamp outputs and tails, the bias
       amplifier's sources and return, the clock gate's stack node and the isolation gates' inputs are pulled to
       ``vss``, and the isolation stack node to ``vdd``, each sized from the leakage table.
     - ``powerdown_start`` at every corner with the input at 0, 0.05 and 0.35 V, row ``powerdown_rail``, and no
       transient-fallback note in the sign-off run. ``powerdown`` still holds ``powerdown_current``.
   * - A latch decision of a few microvolts reaches the register after it samples on the falling edge, and on a
       control tap the register mixes two selections (code 2 read for 3 or 4).
     - Serious
     - The register takes the code on the rising edge, a full period after the decision, while the NOR SR stage
       holds it. The latency grows to one period plus the register delay, read on the second edge.
     - ``register_timing`` at every corner, with each control tap's latch at 1 and 20 uV, and row
       ``register_sparkle``. It also prints the hold margin of the next decision.
   * - Offset is measured on tap 1 alone, while tap 15 gives more (2.17 against 2.13 mV at ss_hot).
     - Moderate
     - ``offset`` searches a tap-1 and a tap-15 comparator together in each run, on the real ladder and bias.
     - ``offset`` at tt, ss_cold and ss_hot, rows ``offset_sigma`` and ``offset_sigma_tap15``, and the
       300-sample run (``make offset300``).
   * - The sign-off run is CPU-bound and will pass its 30 minutes with the coming work.
     - Moderate
     - Cheaper offset searches and step caps where nothing switches, an encoder-alone bench for the drawn
       encoder, and the configurations run side by side.
     - The CPU table that CI prints and the README keeps.
   * - A layout fault tested on a GDS built from the clean script would not fail LVS.
     - Serious for the fault
     - The fault entry rebuilds the layout from the patched script, which still writes a GDS.
     - Fault ``encoder_wiring`` in ``signoff/encoder.toml``, caught by ``lvs``.
   * - Doubling an end segment of the ladder widens only code 0 or 15 and escapes the yield row.
     - Serious for the fault
     - The planted slip doubles an inner segment.
     - Fault ``long_segment`` on ``model_yield``. Its segment is 0.744 LSB too wide, not 1 LSB, because the
       contacts keep their resistance, and the offsets carry about half the draws past the limit.
   * - The drawn encoder's extraction drops the routes to and from it, while each ``t`` line counted 5 fF twice.
     - Moderate
     - The latch keeps its 5 fF on ``t`` and ``tb`` as the route, and the routes from the encoder to the register
       are capacitors at the level above, sized from the floorplan.
     - ``encoder_delay`` on the extracted encoder at ss_cold and ss_hot.
