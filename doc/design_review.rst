Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They worked
concrete cases by hand, and nothing was simulated in the review. A second reading of the plan added two more
cases. The first cut of the whole converter was then read as a design review reads it, with short simulations of
its netlists at single corners, and its findings form the second table. The third table comes from a reading
of the whole converter once the specification was built. Each row gives the failing case, its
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

Review of the built converter
-----------------------------

The built converter was read again as a design review reads it: every cell and binding bench, the model and its
benches, the sequencer's RTL, bench and flow, and the encoder's layout and extraction, with short probes at
single corners. No binding row failed. The rows below are what such a review does not accept, with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 26 12 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The agreement figure compared a threshold search with itself (0.0012 LSB, three bisection steps), while
       the tt ramp differed from the model by up to 0.077 LSB and the model's own code never ran.
     - Serious
     - ``agreement`` runs the whole converter at 200 MS/s at tt on a staircase of eight levels 0.05 LSB apart
       about each level that the model predicts, runs the model's taps, offset, preamp pole and encoding on the
       same staircase, and reads both into levels with one function, which fails a level outside its window.
     - ``agreement`` (row ``model_agreement``), and the model tests in which levels moved by 0.2 LSB fail.
   * - The model's block measurements had no tests: five deliberate mutations of them left all 33 model tests
       passing.
     - Serious
     - Known-answer tests on stubbed simulator output.
     - ``tests/test_blocks.py``: noise referral, the worse of taps 1 and 15 in both orders, the threshold window
       and its edge, the threshold shift's sign and size, the agreement's maximum, and a missing figure. Each of
       the five mutations now fails at least one test.
   * - The count behind ``valid`` rested on one nominal wake at ss_cold (36.0 ns), while a 3-sigma latch offset
       gave 41.0 ns and ``en`` late in the clock-high phase moves the wake too, so 1.25 times the worst passed the
       earliest ``valid`` at 47.5 ns.
     - Serious by margin
     - ``make wakeup-mc`` runs the first wake at ss_cold over 20 mismatch samples, at codes 1, 8 and 14, with
       ``en`` just after a rising clock edge and late in the clock-high phase. ``valid`` now rises on the 14th
       edge, 62.5 ns or more after ``en``, from the worst of that run.
     - The ``wakeup_mc`` table in the design notes, ``sequencer_bench`` with its exact edge count, the
       ``early_valid`` fault, and ``wakeup``, whose two wakes come at both phases.
   * - A short power-down leaves the last frame's code, and the bench's second wake at the same code read a held
       code as correct.
     - Moderate
     - The switched domain is not cleared in power-down, and its nodes keep part of the last code for
       microseconds to milliseconds after ``en`` falls, which no discharge device shortens. The datasheet
       states it, and ``valid`` is low over the reads that repeat the last code.
     - ``wakeup``, whose second wake moves the input from code 8 to code 10 while ``en`` is low and prints the
       reads of the held code before ``valid``.
   * - The power-down rows held only ``vddsw``; removing the isolation input's hold device passed every row, and
       a transient fallback of the operating point failed nothing.
     - Moderate
     - Each node that ``powerdown_start`` prints has a row on its distance from its own rail, and both
       ``powerdown_start`` and ``wakeup`` count their own transient fallbacks.
     - The ``powerdown_*`` rows, ``powerdown_fallbacks`` and ``wakeup_fallbacks``, and the planted fault
       ``isolation_hold``, caught by ``powerdown_q0``.
   * - The converter simulated the synthesis netlist of the sequencer while the flow bench judged the routed one,
       which has five ``buf_1`` and one ``inv_1`` more.
     - Moderate
     - ``make sequencer`` runs the flow once through routing and converts its final netlist, and
       ``sequencer_flow`` judges that same run and fails when it is missing or older than its sources.
     - ``wakeup``, ``powerdown`` and ``power`` on the routed netlist, and the generator's tests.
   * - ``en`` is the sequencer's only reset, so with ``en`` high from time zero ``valid`` and the count start
       unknown.
     - Moderate
     - ``en`` must be low while ``vdd`` ramps, as the ports table and the datasheet's integration notes state.
     - ``sequencer_bench``, which powers up with ``en`` low and the clock running and fails on any unknown flop.
   * - The ``tool:`` row on the KLayout extraction held only in part: KLayout-PEX extracts the encoder, and the
       kit's KLayout LVS failed only on X-card devices.
     - Serious for the specification
     - ``make pex`` extracts the encoder with KLayout-PEX (2.5D, capacitance) against an M-card copy of the
       schematic, one device a drawn finger, and both configurations sign off on that netlist.
     - ``signoff/encoder.toml`` (``lvs``, ``pex``, ``encoder_delay``) and ``tests/test_pex.py``.
   * - The encoder's inputs are scattered inside the block, and their routes from a comparator bank carry no load.
     - Moderate, once the comparators are drawn
     - The redrawn encoder takes its inputs at its edge in thermometer order, with the routes as estimated
       capacitors at the top.
     - Not built yet. It comes with the drawn comparator.
   * - The encoder's rails are fed from one end.
     - Minor
     - Feed both ends of each rail in the redrawn encoder.
     - Not built yet. It comes with the drawn comparator.
   * - The datasheet's output timing contradicted the README and gave no minimum clock-to-output.
     - Moderate
     - Both give the timing from the register's clock edge, with the earliest change at the fastest crossing.
     - ``register_timing`` (``clock_to_output_min_ns`` and ``clock_to_output_max_ns``) at every corner and in
       ``make crossings``.
   * - The preamp load switch stayed as a workaround for a stop of ``wakeup`` at tt whose cause was not found.
     - Minor
     - One more attempt: without the switch ``wakeup`` ran at every corner, but the clean-clone ramp at ff_hot
       then stopped with "timestep too small" on ``vdd``, and did so again with the switch back, until the ramp's
       step cap went to 0.5 ns. The cause was not found. The switch stays as it was signed off before, and no run
       has shown that the converter needs it.
     - The note on the load switch in the design notes, and ``ramp`` and ``wakeup`` at every corner.
   * - The encoder's slowest steps pass 600 ps once extracted (664 ps alone at ss_cold for 0001 to 0010, 689 ps
       in the converter's bench for 1100 to 1011), while the locked row reads only 0000 to 1111 and back, and a
       synthesised encoder of the same function was faster on the same bench.
     - Moderate
     - Open. The encoder is redrawn at the slice pitch with its inputs at its edge and its gates resized on the
       extracted loads, with a row on every step of ``encoder_alone`` and a synthesised peer on the same bench.
     - ``encoder_worst_step`` on the pending list, with the figures of ``encoder_alone`` and ``encoder_delay``
       at both slow corners. Not built yet.
   * - The bias cell instantiated the preamp as its replica, so a listed parent would hide a drawn preamp.
     - Serious once the preamp is drawn
     - The replica is an instance of ``preamp`` at the top level and in each block deck, and ``bias`` holds no
       other cell. Every instance changed in one commit, and ``bias_loop`` and ``preamp_ac`` printed the same
       figures at tt before and after.
     - The netlists that signoff writes, with one ``preamp`` subcircuit. A drawn preamp will show it extracted.

The plan for the drawn core was read once more before that work. One of its points is built already: the
replica moved out of ``bias`` with every instance in one commit, because an instance left in the old form would
still parse, put ``tap8`` on the loop's reference and leave every preamp tail off without an error.

Fourth review
-------------

The fourth review read the repaired converter's netlists, benches, model, tests, layout scripts and CI with short
probes at single corners. Its rows, and those of the second reading of the plan for the drawn core that apply
before the comparator is drawn, are below.

.. list-table::
   :header-rows: 1
   :widths: 26 12 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A slow ``en`` edge stretched the wake: the bias loop's kick capacitor returned to the ``en`` pin while
       ``gate`` was still held low, so half the kick was lost (50.9 ns on a 10 ns edge at ss_cold, code 1,
       against 30.9 ns on a 100 ps edge).
     - Serious
     - The kick plate is driven from ``enb`` through three inverters inside ``bias``, so it moves only after the
       hold lets go, with a sharp edge whatever the edge on ``en``. The same case now wakes in 30.9 ns on both
       edges. The datasheet gives ``en``'s input capacitance and 10 ns as the slowest edge for which the count
       holds.
     - ``wakeup_mc`` on a 100 ps and a 10 ns edge, 240 runs, worst 40.91 ns (commit 2e2a2e3, table in the design
       notes), ``wakeup``'s first wake on a 10 ns edge in CI, and ``en_capacitance``.
   * - The converter benches stood on a simulator knife-edge at the clock edges: gear at ``reltol=1e-3`` stopped
       on about one edge in a hundred at ff_hot, each stop cured for its own bench.
     - Serious
     - Fixed. Cause recorded in the design notes: one non-converged step is fatal, because ngspice restarts
       the kit's OSDI devices from the failed iterate. The last stop, at reltol 1e-4, came on a latch's exit
       from balance, where the step had grown past twice its regeneration time constant and the trapezoidal
       Jacobian turns singular. Every converter bench now runs trapezoidal integration at reltol 1e-4 with a
       40 ps step cap (the latch's time constant at ff_hot), both stated once in ``benches/tolerance.sp``, with
       no per-bench cap against a stop, and ``vdd`` carries 9.6 pF of cmim in the ``decap`` cell.
     - ``make tolerance`` on commit 2e2a2e3: every converter bench at tt and ss_cold at 1e-4 and 1e-5 (table
       in the design notes), and the whole ff_hot ramp at 1.319, 1.320 and 1.321 V and the 12 ramp windows at
       every corner's supply and 1 mV either side, all run through. The 240-run ``wakeup_mc`` study with the
       cap on the same commit, with no stop, and the sign-off run.
   * - The agreement figure depended on the tolerance and read the middle of its bracket, so true errors up to
       0.174 LSB printed 0.15 and passed.
     - Serious
     - Each level is read at the far edge of its bracket, in windows reaching two steps past the 0.15 LSB limit,
       at reltol 1e-4, where windows 1, 8 and 15 read the same levels as at 1e-5.
     - Known-answer tests of the reading (0.16 and 0.174 LSB fail, a clock 100 ps late and an input 1 mV off
       fail), and ``agreement`` at tt.
   * - The model's ENOB was set by where 64 samples fall (3.633 to 3.809 bits over the sampling instant).
     - Moderate
     - The model's ENOB is taken on a coherent record of 4096 samples, and the bench prints the 64-sample
       record's spread over one clock period. ``enob_at`` compares with a transistor run at its own instants.
     - ``model`` (``enob_bits``, ``enob64_min_bits``, ``enob64_max_bits``) and a known-answer test on an ideal
       quantiser's record.
   * - Mutations that no test caught: the segment sigma times 10, the length sigma times 2, the yield's DNL limit
       at 0.6 LSB, the edge or level check of the agreement's samples removed, and ``encoder_delay`` taking the
       least step.
     - Moderate
     - Known-answer tests with unequal values in both orders for each.
     - ``tests/test_model.py``, ``tests/test_blocks.py`` and ``tests/test_post.py``.
   * - The encoder's slowest steps were printed, not held, and the datasheet said the codes were within 600 ps.
     - Moderate
     - The datasheet and notes give the slow steps from a run, and the choice of ``pre_layout=1`` for extracted
       netlists is recorded with its reason. The row on every step comes with the encoder's redraw.
     - ``encoder_worst_step`` on the pending list, and the row above on the slow steps.
   * - The model's nominal comparator offset came from a crowded deck (2.18 mV at ss_hot against 0.02 mV alone).
     - Minor
     - The nominal offset comes from a search on a lone comparator, and the shifts from the shared deck.
     - ``model`` (``nominal_offset_mv`` and ``shared_deck_offset_mv``).
   * - Drawing a leaf would stop every figure read from its devices or inner nets.
     - Serious once a leaf is drawn
     - Block currents come from zero-volt feeds at the top, the preamp's drain margin from a schematic copy
       that its bench writes, the model's sensitivities from the schematic cells, and every inner net that a
       bench reads is listed in the design notes for labels on metal. Every figure at tt was the same before and
       after, except the switched rail's power, which moved by 0.23 % (the header's terminal charge current).
     - ``power``, ``preamp_ac``, ``model`` and ``register_timing`` at tt before and after, and the list of
       inner nets in the design notes.
   * - The README's main job stopped on a fresh clone, because only ``.ci/run`` installed KLayout-PEX.
     - Moderate
     - ``make kpex`` installs it, ``make pex`` depends on it, and ``.ci/run`` calls it.
     - ``make converter`` on a fresh clone of commit 722412c with an empty HOME installed KLayout-PEX, drew
       and extracted the encoder, routed the sequencer and ran the tt ramp (30 minutes of wall time).
   * - Offset ran only at tt and slow corners; ff, 85 C, 1.08 V gave 2.89 mV.
     - Minor
     - Current-limiting 0.9 um latch tail, longer NMOS cross and input pairs: 2.34 mV.
     - Offset rows at ff_hot, 1.08 V; ``offset`` in ``make crossings``.
