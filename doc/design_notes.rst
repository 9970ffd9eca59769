Design notes
============

These notes keep the measurements that sized the design and every design failure met on the way, each with its
cause and fix.

Off-current of sg13_lv
----------------------

The ``leakage`` bench biases one device of 1 um width off, with its drain at the supply, and was run with
``signoff sim`` at tt and ff_hot (1.32 V, 85 C) and, for the length sweep, at ff_hot alone.

.. list-table:: Off-current at ff_hot, nA per um of width
   :header-rows: 1

   * - Device
     - L = 0.13 um
     - L = 0.2 um
     - L = 0.3 um
     - L = 0.5 um
   * - NMOS, gate and source at 0 V
     - 1.88
     - 5.41
     - 9.91
     - 13.1
   * - PMOS, gate and source at ``vdd``
     - 4.26
     - 1.01
     - 0.55
     - 0.33
   * - NMOS with its source 50 mV above its gate (ladder switch)
     - 0.20
     - 0.55
     - 1.05
     - 1.48

At tt the same devices leak 0.026 (NMOS) and 0.046 (PMOS) nA per um. NMOS leakage rises with length in this kit (a reverse short-channel effect), so every NMOS switch stays at
minimum length. PMOS leakage falls fourfold from 0.13 to 0.2 um, so the header is 0.2 um long and twice as wide.

The sizes that follow from these figures:

- The ladder switch is 40 um of NMOS at 0.13 um, 16 to 19 ohm over corners. Its source sits at ``vrefn``, 50 mV
  above its grounded gate, so it leaks about 8 nA at ff_hot.
- The header is 96 um of PMOS at 0.2 um. A 48 um device measured 59 to 95 ohm over corners, so the header is
  about 29 (ff_hot) to 47 ohm (ss_hot), and it leaks about 73 nA at ff_hot with the full supply across it.

Preamplifier and bias loop
--------------------------

- With the input pair's wells tied to its tail, the tap-1 pair sat in triode at ff_hot (-10 mV of drain margin
  in ``preamp_ac``). Tying the wells to ``vdd`` raises the tail node through the body effect and gave +93 mV.
- The first bias loop had 40 to 53 degrees of phase margin, because the ``vbp`` pole sat at 15 to 20 MHz. A
  0.2 um tail, a 3:1 ratio to the bias diode and a series resistor on the compensation capacitor (a zero near the
  ``vbp`` pole) give 70 to 79 degrees.
- The loop amplifier's output floated near ``vdd`` in power-down and then slewed for about 240 ns after enable.
  The output is now held low in power-down, a small capacitor from ``en`` lifts it near its operating point on
  the enable edge, and the split-tail amplifier keeps its full tail current for slewing.
- With that capacitor on the zero node, the loop gain had a flat shelf near 0 dB (about 9 dB of gain margin).
  Moving it to the amplifier output removed the shelf.
- The kick capacitor returned to the ``en`` pin, while ``xmgateoff`` held the amplifier output low until
  ``enb`` flipped, so a slow ``en`` edge spent half the kick on a held node and the amplifier slewed the rest.
  At ss_cold, code 1, ``en`` just after a rising clock edge, a 10 ns edge (10 to 90 %) took the first correct
  code from 30.9 to 50.9 ns. The plate is now driven from ``enb`` through three inverters, whose first stage has
  a strong NMOS, so it switches only once ``enb`` has fallen well below half ``vdd``, and whose last stage is
  sized for the 135 fF plate. The same case gives 30.9 ns on both edges (``signoff sim`` of
  ``wakeup_mc`` without mismatch, the bias cell of commits 6be6459 and 91efeb9 in the same benches). The 135 fF also left the
  ``en`` pin, which now presents 0.13 to 0.21 pF.
- The pull-up on the reference gate leaked 8 uA at ff_hot through the shared ground return, backwards through
  the amplifier pair and into the held-low output. The reference now has its own ground switch.
- An 8 um load switch in the preamp leaked 17 nA a preamp at ff_hot. At 3 um it leaked 7 nA and cost 1.5 % of
  gain. Since the power-down state holds the outputs and loads at ``vss``, it carries no current there.
- The DC operating point with ``clk`` low puts a latch's SR stage at its metastable point (q = qb = 0.65 V,
  25 uA). ``preamp_ac`` starts its latches in a held state with ``.nodeset``.
- Gain misses the block target of 6 at every corner (3.6 to 5.1). With the load voltage held at 0.294 V, gain
  is gm/Id times that voltage, so 6 needs gm/Id of 20.4 or more. The pair reaches 14 to 17 at 25 to 30 uA a side
  and 85 C, and lowering the current for more gm/Id costs bandwidth one for one. The offset row, which the gain
  serves, is met (2.09 mV at tt, 1.08 V, 50 samples, ``offset`` bench). This was attempt 1 of 3 on the row.
- Attempt 2 on ``preamp_gain`` asked whether current buys the gain-bandwidth that gain 6 at 600 MHz needs
  (3.6 GHz, against 2.5 GHz at ss_hot and 2.9 GHz at ff_hot). Scratch copies of the preamp were run through
  ``preamp_ac`` with ``signoff sim`` at ss_hot and ff_hot. A 1.37 times larger tail (42 um) with a 36 um pair and
  29.3 um loads gave 3.84 and 3.57 at 770 and 970 MHz, so 17 % more gain-bandwidth. The same current with a 52 um
  pair of ten fingers for more gm/Id gave 4.26 and 3.96, but 583 MHz at ss_hot. Gain 6 at 600 MHz would take
  about 2.5 to 3 times today's preamp current, 1.6 to 2.1 mW more, which breaks the 2.6 mW active power row.
  Neither copy was kept, and the row stays open with its best figure.
- Attempt 3 on ``preamp_gain`` searched the pair's shape, the load voltage and the load capacitance together on
  scratch copies (``preamp_ac`` at all four corners, 35 candidates, ``build/sim-pa-1`` to ``-35`` in a worktree).
  Gain is (gm/Id) times the load voltage over (1 + gds/Id times that voltage). The tap-1 drain margin at ff_hot
  falls about 15.5 mV for each tap that the loop reference moves up (93, 77 and 62 mV on ``tap13``, ``tap14`` and
  ``tap15``), so the load can rise to about 0.36 V at most, where gain 6 needs an effective gm/Id of 17.1. At the
  pair's gate area of 7.8 um2 the effective gm/Id peaks at about 13.6 near L = 0.2 um (12.1 at 0.3 um, 12.3 at
  0.13 um, where gds/Id reaches 1.6), which caps the gain near 4.4 to 4.8 at any load voltage the drain margin
  allows. About 9.6 fF a side of the output load is fixed (latch input 4.5 fF, load resistor 3 fF, wiring), so
  the one lever left was that capacitance. The best candidate that kept every other row took a 36 um by 0.22 um
  pair of 12 fingers, 0.5 um wide loads and a 2.5 um latch input pair. Its gain was 4.79, 5.84, 4.41 and 4.05
  at tt, ss_cold, ss_hot and ff_hot (worst 4.05 against 3.63, 11.6 % more) at 715, 653, 634 and 795 MHz. It
  raised the tap-15 offset sigma at ss_hot from 1.88 to 2.02 mV over 50 samples, because the narrow loads match
  worse and the smaller latch pair refers more offset, and it took the ss_hot bandwidth margin from 7 % to
  5.7 %. A 2 um latch pair gave more bandwidth but slowed the 1 uV decision at ss_cold from 2427 to 2658 ps,
  past the offset bench's 2.3 ns read, and the repeat search read 46.8 uV on one sample. The gain serves the
  offset, and the candidate made the offset worse, so it was not taken into the design. With three attempts and
  the gm/Id ceiling above, the row stays open as out of reach, with its best figure of 3.63 at ff_hot on the
  design and 4.05 on the candidate.

- ``vbp`` sits at 0.94 V at ff_hot, just above the 0.45 to 0.9 V that the plan gave the loop, while the loop
  amplifier's output stays within 0.37 to 0.52 V at every corner (schematic operating points of the
  ``preamp_ac`` deck at the four corners).

Power-down state
----------------

In the first cut ``vddsw``, the preamp tails and outputs and every node behind the header were held only by
leakage in power-down. ``powerdown_start`` (the whole converter started with ``en`` low) failed at ss_cold with
the input at 0 V, with no operating point and every node NaN. That run was made on a scratch copy of the first
cut with the new bench. The fixes put each node at a rail through a device that is on:

- ``vddsw`` is discharged by a 2 um NMOS on the inverted enable, the one device on the rail that is on in
  power-down. The 10 pF falls below a tenth of ``vdd`` 27 ns after ``en`` falls at ss_cold and 13 ns at ff_hot
  (scratch run of the rail alone), so the second wake of ``wakeup``, 20 ns after the first power-down, starts
  from a partly discharged rail and a bias loop that has not fully collapsed. The two wakes then need not give
  the same time, and both are held to the row.
- The first fix held the preamp outputs at ``vdd`` with small PMOS devices, so that the input pair tied the tail
  high and the load switch was the one device off (0.39 uA at ff_hot). The latch input gates then sat at ``vdd``
  while their rail was at 0 V, and gate current lifted the latch and register nodes to 5 to 135 mV at ss_cold
  (118 mV on the latch-8 tail). Those nodes were held by leakage, and an operating point at ``reltol=1e-4`` at
  ss_cold still needed the transient fallback. The outputs and the tail are now pulled to ``vss`` by 0.15 um
  NMOS devices on a local inverted enable, so the switched domain sees 0 V at every input. Every node behind the
  header then rests within microvolts of ``vss`` (5 uV on the latch-8 tail at ss_cold), and a scratch copy of
  ``powerdown_start`` at ``reltol=1e-4`` converges at ss_cold and ff_hot with no note. The tail pull-down carries
  the tail PMOS off-current, about 30 nA a preamp at ff_hot, so the power-down current at ff_hot rose from
  0.37 uA to 0.62 uA (``powerdown``, ``signoff sim`` at ff_hot). Bandwidth fell by 0.8 % at tt and ff_hot
  (``preamp_ac``), and the gain did not move.
- With the outputs and loads resting at ``vss``, the preamp's load switch no longer carries any current in
  power-down. Removing it gave back its 10 mV of drop, and the gain rose by 2 to 3 % (4.33 at tt, 5.18 at
  ss_cold, 4.03 at ss_hot and 3.72 at ff_hot, ``preamp_ac`` with ``signoff sim``) with the bandwidth and the
  power-down current unchanged. The clean-clone sign-off run of that netlist then stopped ``wakeup`` at tt with
  "timestep too small" at 290.604 ns, 0.5 ns into the second decision after the second wake, while the other
  three corners ran. The same instant failed with Sparse instead of KLU and with ``itl4=100``. A run that
  saved every node up to 290.6 ns showed only the StrongARM outputs of the latches near the input code rising
  together through 0.53 V, as they do in every evaluation, with the step falling from 6 ps to 0.5 ps. The
  cause was not found, so the switch was put back.
- At the third review the switch was tried once more, on the present netlist (replica at the top, encoder
  extracted in KLayout-PEX, routed sequencer). ``wakeup`` at tt ran through without it, on the present two-phase
  deck and on the old two-wake deck alike, and then at every corner, and ``preamp_ac`` at tt gave a gain of 4.33
  against 4.23 (``signoff sim``, ``build/wake/preamp_ac_tt``). The switch was removed, and the clean-clone
  sign-off run of 650acfa then stopped the ramp at ff_hot at 1.025 us with "timestep too small" on ``vdd``,
  while every other bench ran. The input was then near taps 12 and 13, so a latch that starts almost exactly
  balanced fits the symptom again, but the cause was not found. The switch is back, so the stop stays a
  simulator hazard of this netlist whose cause is open, and every figure of the README is from the netlist
  with the switch.
- The bias loop amplifier's sources and its ground return are pulled to ``vss``, so its input pair is off and
  the old path from its tail through the pair into the held-low output is gone. The return pull-down leaves
  the 2 um driver as the one device off, about 26 nA at ff_hot by the leakage table. A scratch operating point
  of the bias cell alone at ff_hot gave 23.1 nA before and 41.2 nA after.
- The clock gate's NMOS stack node is pulled to ``vss`` and the isolation gates' stack node is held at ``vdd``.
- With the preamp outputs low, the register outputs (the isolation gates' inputs) still rested at 135 mV at
  ss_cold, lifted by the gate current of each isolation gate's input PMOS, whose channel sits at ``vdd``. With
  the extracted encoder in place, ``wakeup`` at ss_cold then stopped 3.5 ns after the first enable with
  "timestep too small" on ``vdd``, while the schematic encoder, or the outputs held high, each ran. Each
  isolation gate now holds its input at ``vss`` with a 0.15 um NMOS on its own inverted enable. The register
  outputs rest at -0.006 uV at ss_cold, and ``wakeup`` runs through both wakes.
- ``wakeup`` at ss_cold gave 36.0 ns on both wakes with the outputs low, against 26.0 ns with the outputs held
  at ``vdd`` and the same register. The preamps gave code 0 until the sample at 30 ns, because the bias loop now
  starts with its replica output at 0 V. This is within the 100 ns wake-up budget. Without the load switch the
  first wake came one sample earlier (30.9 ns) and the second stayed at 36.0 ns.

A power-down does not clear the latches' SR stages or the register. Once ``vddsw`` has discharged, their nodes
are held only by leakage and part of the last code stays on them. At ss_cold, 50 ns after ``en`` falls,
``vddsw`` is at 0.39 mV while a register slave node holds 318 mV, ``t8`` 282 mV and ``tb8`` -95 mV. All 295
nodes of the switched domain come within 5 mV of ``vss`` 5.6 us (ff_hot), 115 us (ss_hot) and 159 us (tt)
after ``en`` falls, and at ss_cold they still stand at up to 201 mV after 10 ms (scratch runs of the converter
with steps up to 2 us). A stronger discharge device cannot shorten this, because the nodes decouple from the
rail. A clear from the always-on domain would need a port on ``latch`` and ``outreg``. After a shorter
power-down the first one or two reads after enable can repeat the last frame's code (``held_reads_wake2`` of
``wakeup``), and ``valid`` is low over them, which the datasheet states.

``powerdown_start`` prints every node it probes as its distance from its own rail, each under a row of 5 mV, and
the count of operating points that ngspice found only through its transient fallback (the line "Transient op
started" in the run's log), held to zero. The bias loop's mirror node rests at 5.45 mV at ss_cold, held only by
a diode-connected NMOS that carries no current, so its row allows 10 mV.

``powerdown_start`` now holds ``vddsw`` at 0.0004 mV (tt), 0.000007 mV (ss_cold), 0.0017 mV (ss_hot) and
0.024 mV (ff_hot), with the same levels for inputs of 0, 0.05 and 0.35 V, and no run of it shows a
transient-fallback note (``signoff sim`` at every corner and input). The paths that now have one device off
instead of two (the preamp tails and the bias driver) were sized from the
leakage table, and the power-down row keeps more than three times its margin.

Register timing
---------------

The first cut's register took the code on the falling edge of ``clkr``, 2.5 ns after the latches decide. A
latch whose input is a few microvolts decides late, and on a control tap (``t2``, ``t4``, ``t8``, ``t12``) the
register then caught the encoder mid-step and mixed two selections. ``register_timing`` on a scratch copy of the
first cut gave 5 far-wrong codes at ss_cold (code 2 read for 3 or 4, 5 for 7 or 8, 10 for 11 or 12). They came
from 20 uV inputs, which decide 1.89 to 2.14 ns after ``clkl`` and land the encoder mid-step at the sampling
edge. At 1 uV the latches decided 2.38 to 2.46 ns after ``clkl``, after the edge, so the old register took the
previous code cleanly, and the bench runs each control tap at both levels.

The register now takes the code on the rising edge of ``clkr``, a full period after the decision, because the
NOR SR stage holds ``t`` and ``tb`` until the next decision. ``register_timing`` gives no far-wrong code at
any corner. The next decision must not reach the master before it closes. The hold margin on that bench is
853 ps at ff_hot, 1160 ps at tt, 1835 ps at ss_hot and 1824 ps at ss_cold, with ``clkr`` 20 to 31 ps ahead of
``clkl`` (the clean-clone sign-off run of the README, commit cf4c586), so the clock path needed no change. These margins are from +-20 mV latch inputs, and a full-scale
input would shorten the latch decision. A sample taken on rising edge k now stands at ``d3 ... d0`` on edge k+1, and the
receiver reads it on edge k+2. ``register_timing`` measures the outputs from the register's own edge: they first
change 0.39 ns after it at the fastest crossing (ff, -40 C, 1.32 V) and settle 1.01 ns after it at ss_cold
(``make crossings`` on commit 77eebec), which gives the receiver's hold and setup. The ramp at
tt with the new latency gave all 16 codes, no falling step and 0.054 LSB of DNL, with its first transition at
73.7 mV as before.

Offset over 300 samples
-----------------------

``make offset300`` runs the ``offset`` bench over 300 mismatch samples at ff_hot with the rows' 1.08 V, that is
fast transistors and 85 C, the corner with the largest sigma. Both comparators of each sample are searched
together on the real ladder and bias. On commit 77eebec the run took 49 CPU-minutes (``build/offset300``); the
bootstrap and the disjoint sets were computed from its logs by a scratch script.

.. list-table:: Offset sigma at ff, 85 C, 1.08 V, ``make offset300`` on commit 77eebec
   :header-rows: 1

   * - Comparator
     - Sigma, 300 samples (mV)
     - 5 to 95 % bootstrap range (mV)
     - Sigma of six disjoint 50-sample sets (mV)
     - Largest offset (mV)
   * - Tap 1
     - 2.04
     - 1.89 to 2.18
     - 1.44 to 2.34
     - -6.30
   * - Tap 15
     - 1.75
     - 1.63 to 1.86
     - 1.55 to 1.88
     - -5.05

Both stay within the specification's 2.5 mV, tap 1 with about 18 % margin over the 300 samples. The rows' own 50
samples (seeds 1 to 50) are the first set, and at 2.34 mV they are the highest of the six. The repeat searches
agreed within 16 uV on every sample. The earlier runs of ``make offset300`` were at ss_hot, before the latch
change and on an earlier bias cell, and gave 1.71 and 1.79 mV.

Offset at ff, 85 C, 1.08 V
--------------------------

The offset rows ran at tt, ss_cold and ss_hot only, and ``make crossings`` did not run ``offset``. At fast
transistors, 85 C and 1.08 V the tap-1 sigma was 2.89 mV over the rows' 50 samples, against 2.5 mV, and tap 15
gave 2.30 mV (``signoff sim signoff/hulmux.toml offset --corner ff_hot``, the rows setting the supply). The
offset rows at that corner and ``offset`` in ``make crossings`` came first, and failed. Every offset figure in
this note is from the ``offset`` bench on the schematic over seeds 1 to 50 unless named otherwise, the model's
from its sensitivity deck, and every droop figure from ``encoder_delay`` on the extracted encoder.

Cause: the model's sensitivity deck gives 2.29 mV there (``signoff sim scripts/crossings.toml model --corner
ff_hot_1v08``) against 1.68 mV at ss_hot (``signoff sim signoff/hulmux.toml model --corner ss_hot``), both on
the cells of ca3a152. The preamp pair's threshold term is 1.11 mV in both, while the latch's
terms together, referred to the input, rise from 1.17 to 1.92 mV. The latch's PMOS input pair has the supply
less the 0.29 V preamp load as gate drive, and at fast transistors and 85 C it runs at its largest current
density. The common-mode charge of its drains then reaches the cross pairs' thresholds with the least
differential, and their mismatch and the pair's own length term reach the input least divided. At ff_hot the
shares were: preamp pair threshold 24 %, latch NMOS cross pair threshold 23 %, latch input pair threshold 19 %
and length 14 %, latch PMOS cross pair 14 %.

Attempt 1 (commit 0c0aa2b, taken out) sized the latch for area, with cross pairs of 4.5/0.18 um (PMOS) and
3/0.5 um (NMOS) and a 5/0.25 um input pair. A 45.5 um preamp pair on 1.5 times the tail current, with the bias
diode and driver scaled alike, held the preamp bandwidth. It gave 2.31 mV on tap 1 and 1.78 mV on tap 15 over
the same 50 samples. But every ``clkl`` edge drew more charge from ``vddsw``: the rail droop of
``encoder_delay`` at the three 1.32 V crossings rose from 64.3, 54.9 and 67.0 mV to 74.0, 63.5 and 78.7 mV
(ff -40 C, ss 85 C, ff 85 C with ``wcs`` passives; 15 to 18 % more, ``signoff sim scripts/crossings.toml
encoder_delay`` on both circuits, extracted encoder). That droop is a listed miss, and a change that worsens a
listed miss by over a tenth is left out, so the latch, preamp and bias went back to their earlier sizes. The
offset bench's later read (3.3 ns, after ``clkl`` falls, where 2.6 ns stopped short of the smallest inputs of
the slower latch) stays: on the restored circuit it gave the same threshold to the microvolt on each of the 50
samples at ff_hot, and at ss_hot the sigmas of the README's last sign-off run at 2.6 ns (2.15 and 1.85 mV). It
was not compared sample by sample at tt or ss_cold.

Attempt 2, on scratch copies, narrowed the latch's tail switch alone, so that it limits the pair's current and the pair integrates
longer before the cross pairs take over. Over the same 50 samples at ff_hot and 1.08 V, tap 1 gave 2.68, 2.62 and
2.53 mV with 1.5, 1.2 and 0.9 um against 3 um, and the droop at the three 1.32 V crossings fell to 61.7, 52.5
and 63.1 mV at 0.9 um, because the narrower tail lowers the peak current. Not enough alone.

Attempt 3, taken into the design, adds to the 0.9 um tail an NMOS cross pair of 1.5/0.5 um (was 0.3 um long),
which takes over later and matches better, and a 4/0.35 um latch input pair (was 0.25 um), whose length term
shrinks. It gave 2.34 mV on tap 1 and 1.88 mV on tap 15, with a droop of 63.1, 53.7 and 64.7 mV at the three
1.32 V crossings, under the listed figures (``make crossings`` on commit 77eebec). In the model's deck at that
corner the offset falls from 2.29 to 1.83 mV: the latch's terms together from 1.92 to 1.33 mV, the NMOS cross
pair's from 1.11 to 0.58 mV, while the preamp pair's stays at 1.11 mV. Scratch copies on the way, tap 1: 1.2 um
tail with the 0.5 um NMOS 2.49 mV, with the 0.35 um input pair 2.57 mV; 0.9 um tail with the 0.5 um NMOS
2.41 mV; the same with the input pair and a 0.25 um PMOS cross pair 2.39 mV and slower; a 1.2 um tail with
attempt 1's preamp and bias 2.33 mV, on 1.5 times the preamp current. The cost is speed. A scratch deck of one
latch on the clock gate and 11 loading latches, on the schematic at ss_cold, takes 1 mV from ``clkl`` to a
decision in 1.73 ns (was 1.25), 100 uV in 2.04 ns and 10 uV in 2.34 ns (were 1.48 and 1.71), so the
regeneration time constant grew from about 100 to 130 ps. The longer input gate took the preamp bandwidth at
ss_hot from 642 to 620 MHz, the thinnest margin of that row (``preamp_ac`` on the schematic, the clean-clone
sign-off runs of 35e52db and cf4c586). In ``register_timing`` the slowest control-tap decision, at 1 uV, now
ends 2.77 ns after ``clkl`` at ss_cold (the clean-clone run of cf4c586) and 3.19 ns at ss_cold with ``bcs``
passives (``make crossings``), against 2.45 ns there on the earlier latch (a scratch run), after ``clkl`` has
fallen. In that ss_cold waveform ``t8`` stays low until ``clkl`` falls near 2.5 ns and then rises slowly
through half the supply at 2.77 ns, taking about 0.5 ns from 5 % to 90 %, as the SR stage resolves from the
cut-off decision; the bits settle about 3.5 ns after ``clkl``, 1.5 ns before the register's edge. No far-wrong code appears at any sign-off corner
or crossing.

Latch, clock gate and register
------------------------------

- The first latch, with weaker cross pairs and the NOR stage driven straight from the StrongARM outputs, took
  1.7 ns at ss_cold to decide on 1 mV. Inverters between the StrongARM and the NOR stage unload the regenerating
  nodes, and the resized cross pairs decide in 1.42 ns. Wider cross pairs on both sides were slower.
- The first sized latch had 6.4 mV of offset sigma at its input, most of it from the cross-coupled PMOS. A
  larger input pair and longer cross channels give 5.0 mV (threshold sensitivities at tt).
- Both StrongARM outputs rise together to about 0.5 V before they part, which could trip the NOR stage on both
  sides. The first inverter after each output is ratioed for a high trip point, and ``latch_hold`` counts no
  change while ``clk`` is low at any corner.
- An operating point could leave the SR stage unsettled and count a change in the first low phase of
  ``latch_hold``. The bench starts with ``.ic v(q)=0``.
- Before the tail was narrowed for the offset at ff, 85 C, 1.08 V, the latch drew 101 to 140 fJ a decision at
  tt, 0.30 to 0.42 mW for 15 latches against a 0.2 mW budget. Most of it is the StrongARM core (about 70 fJ).

Encoder
-------

The figures in this section are from the ``encoder_delay`` deck and scratch copies of it, on the schematic, at
ss_cold unless another corner is named.

- The encoder was first trimmed for skew against fast, unstaggered drivers in a scratch deck (94 ps of skew,
  385 ps of delay at ss_cold). On the real latches it gave 240 ps of skew, because a NOR SR stage switches ``qb``
  about 240 ps before a rising ``t`` and as much after a falling one, and the three level-2 gates take their
  control from ``tb``. The control inverters fed from ``tb`` now have a wide NMOS and a weak PMOS, which absorbs
  part of it. The rest needs a latch whose outputs switch together, so ``encoder_skew`` stays open.
- The first such inverter, with a 0.3/0.5 um PMOS, overshot and made the early cases 718 ps late. A 0.3/0.2 um
  PMOS replaced it.
- The ``t`` lines rise slowly (280 to 450 ps, 10 to 90 %, at ss_cold) through the NOR stage's series PMOS, and the
  first cut took 510 ps on 0000 to 1111 at ss_cold. Smaller control inverters on the ``t`` lines (6x and 5x down
  to 3x) and faster ``b2`` and ``b3`` delay chains give 441 ps.
- With the single-input PMOS of each TCMUX at the supply end, the data paths were 150 ps slower than with it at
  the output, where it now sits.

Encoder layout
--------------

``layout/encoder.py`` places the kit's PCells a row per selection level with bus strips between the gate groups,
and wires them in Metal1 and Metal2. The figures below are from ``signoff run signoff/encoder.toml`` and
``signoff sim signoff/hulmux.toml encoder_delay`` on the extracted netlist, at ss_cold unless ss_hot is named.

- The first placement ran every net that changes rows to one strip beside the rows, with 0.8 um after each
  device and a 0.5 um track pitch. ``encoder_alone`` gave 1122 ps, with 17 to 39 fF on the level-1 outputs.
  Four bus strips between the gate groups, with each gate facing the strip that it feeds and 0.25 um after each
  device, gave 637 ps.
- At a 0.5 um track pitch the coupling between lines that switch the opposite way was up to 13 fF (``t8``
  against ``z1_8``). A 0.8 um pitch gave 543 ps, and 1.0 um gave no more.
- With the ``b3`` chain first after its strip, ``y2_8`` grew longer (583 ps). The output row is now ordered
  ``b1d1``, ``b1``, ``b0``, then the ``b3`` chain.
- Tap contacts at the ends of the tap strips broke Cnt.c and Cnt.g2 because of a wrong contact count.
- The first drawn encoder took 545 and 513 ps alone (ss_cold, ss_hot) and 581 and 547 ps in ``encoder_delay``,
  so the margin to 600 ps was 19 ps. The extraction put 8 to 15 fF on each ``t`` line and level-1 output,
  against the 5 and 1 fF estimated, and the near-minimum gates sized for the estimates were too weak. The gates
  that pull the long buses were widened on the NMOS side only (``y1_12``, ``y1_4``, ``z1_8``, ``x3_8``),
  ``y2_8``'s data PMOS pair and the ``b1``, ``b2`` and ``b3`` delay chains were resized, and ``x3_8`` moved
  into the output row beside ``b0``, which removed a row. The delay is now 415 and 405 ps alone and 455 and
  443 ps in ``encoder_delay``, with 247 fF of wiring on 4749 um2.
- A first resize widened ``b3d1`` and did not speed the rising ``b3`` (517 to 514 ps), because ``b3d2``'s 0.3 um
  PMOS held it back. That PMOS is now 0.6 um.
- ``scripts/encoder_effort.py`` at equal stage effort from a fixed first drive shrank every later stage below
  the first once the inner nets carried 7 to 9 fF, and predicted 883 ps. It now sizes each stage for least
  delay with its net's extracted wire, which is equal stage effort when there is no wire. Its delay column
  still reads high (1081 ps for ``b0`` against about 400 ps simulated), because the time constant taken from a
  fan-out-of-4 chain overstates these stages.
- The ``t`` lines still carry the most wire (13.9 fF on ``t8``, 11.9 on ``t14``), mostly row-1 tracks and
  coupling to the stubs they cross. The control steps are slower than the steps that the row covers, and they
  pass 600 ps. In the converter's ``encoder_delay`` bench 1100 to 1011 takes 689 ps at ss_cold and 678 ps at
  ss_hot, and the worst step of ``encoder_alone``, 0001 to 0010, takes 664 and 652 ps (``signoff sim`` on
  commit 721a385, extracted, with ``vdd`` decoupled). The register, a period later, allows 5 ns, but the
  specification's 600 ps is missed on steps that the locked row does not read, so ``encoder_worst_step`` stays
  on the pending list until the encoder is redrawn at the slice pitch.
- The skew stays above its 100 ps stretch target (216 and 193 ps alone, 223 and 200 ps in ``encoder_delay``).
  0111 to 1000 brings ``b2`` through the ``dz1_8`` chain at 588 ps while ``b1`` is early at 372 ps, and 1100 to
  1011 brings ``b0`` through the ``cx2_12`` path at 640 ps. The rest comes from the NOR SR stage, whose ``qb``
  leads a rising ``t`` by about 256 ps.
- The routes from the encoder to the register are 1.2 fF each at the level above. The register sits above the
  encoder's output edge, about 15 um of 0.2 um Metal2 from the bits, at 80 aF/um from the kit's Magic
  extraction rules (worst case: 19.56 aF/um2 of area and 38.04 aF/um of fringe on each side).

Encoder extraction in KLayout
-----------------------------

``make pex`` extracts the encoder with KLayout-PEX 0.6.12 (``layout/pex.py``): the kit's KLayout LVS gives the
connectivity and the 2.5D engine the capacitance, on one thread, and both configurations sign off on that
netlist. Magic's extraction and netgen's match still run beside it in signoff.

- The kit's LVS reads X calls of its MOS models as empty black boxes, so it is handed an M-card copy of the
  schematic. With one M card a device it still found no match: the deck extracts each finger of a PCell with
  ``ng`` fingers as a device of its own and does not combine parallel devices, so the 17 two-finger devices gave
  125 devices against 108. The copy now writes a device of ``ng`` fingers as ``ng`` devices of ``w/ng`` in
  parallel, as drawn, and the netlists match.
- kpex wrote its netlist even where the LVS found no match, so ``layout/pex.py`` accepts it only when the LVS log
  states a match, and puts the schematic's port order on the ``.subckt`` line, which kpex orders its own way.
- The extraction holds 541 capacitors, 199.5 fF, of which 27.7 fF lie between ``vdd`` and ``vss``, so 171.8 fF
  load signals, against Magic's 247 fF. It takes 53 s of one core. ``encoder_alone`` on it gives 431 ps at
  ss_cold and 426 ps at ss_hot against 600 (``signoff run signoff/encoder.toml``, ``build/lead_encoder``), where
  Magic's netlist gave 411 and 402 ps.
- kpex needs Python 3.12 or newer, and pyenv's shims find no interpreter of another version than the selected
  one, so ``scripts/install_kpex.sh`` looks for the interpreter by path and installs kpex in ``build/kpex``.
  ``make kpex`` runs it, ``make pex`` depends on it, and ``.ci/run`` calls it, so a fresh clone extracts
  without a sign-off run first.
- The extracted devices keep the kit's ``pre_layout=1``, which adds an estimate of the gate overlap and fringe
  capacitance to each device. The 2.5D engine extracts the capacitance between the drawn conductors (poly and
  metal wiring, and both to the substrate), but not the fringe between each gate and its own source and drain
  contacts, which is what ``pre_layout`` estimates, so keeping it counts that part once. It errs to the slow
  side. ``encoder_alone`` at ss_cold gives 431 and 664 ps with 1 (the row's step and the worst step) and 384
  and 587 ps with 0.

Crossings of the ranges
-----------------------

``make crossings`` runs the shortest bench of each block at the corners of the specification's ranges that the
sign-off set does not hold, with every row of ``signoff/hulmux.toml`` judged there (``signoff sim
scripts/crossings.toml``, on the extracted encoder). The table is from that run on commit 77eebec
(``build/crossings``, 90 CPU-minutes at ``-j 5``). Passives are ``bcs`` on the fast corners and ``wcs`` on the
slow ones, except in the last three rows. The offset rows set the supply to 1.08 V, so the offset columns are
at each crossing's process, temperature and passives, at 1.08 V, over the rows' 50 samples.

.. list-table:: Crossings, ``make crossings`` on commit 77eebec
   :header-rows: 1

   * - Crossing
     - Encoder delay (ps)
     - Skew (ps)
     - Rail droop (mV)
     - Phase margin (deg)
     - Preamp gain
     - Bandwidth (MHz)
     - Drain margin (mV)
     - Latch changes
     - ``vddsw`` asleep (mV)
     - Offset tap 1 (mV)
     - Offset tap 15 (mV)
   * - ff, 1.32 V, -40 C
     - 175
     - 93
     - 63.1
     - 67.4
     - 4.63
     - 783
     - 188
     - 0
     - 0.0001
     - 1.81
     - 1.53
   * - ff, 1.08 V, 85 C
     - 273
     - 145
     - 49.9
     - 71.7
     - 3.51
     - 764
     - 67
     - 0
     - 0.028
     - 2.34
     - 1.88
   * - ss, 1.32 V, -40 C
     - 273
     - 131
     - 48.7
     - 76.4
     - 5.18
     - 642
     - 268
     - 0
     - 0.00001
     - 1.65
     - 1.38
   * - ss, 1.32 V, 85 C
     - 293
     - 145
     - 53.7
     - 78.1
     - 4.00
     - 630
     - 176
     - 0
     - 0.0014
     - 1.94
     - 1.64
   * - ss, 1.08 V, -40 C, ``bcs`` passives
     - 473
     - 219
     - 34.6
     - 73.2
     - 4.67
     - 775
     - 244
     - 0
     - 0.000006
     - 1.70
     - 1.42
   * - ss, 1.08 V, 85 C, ``bcs`` passives
     - 467
     - 214
     - 40.2
     - 74.9
     - 3.65
     - 764
     - 155
     - 0
     - 0.0017
     - 2.00
     - 1.69
   * - ff, 1.32 V, 85 C, ``wcs`` passives
     - 185
     - 101
     - 64.7
     - 75.5
     - 3.86
     - 628
     - 85
     - 0
     - 0.024
     - 2.28
     - 1.82

Every block works at every crossing, and every row that is met at the sign-off corners is met here, with two
exceptions:

- The rail droop row, a fixed 54 mV that is 5 % of 1.08 V, is missed at two 1.32 V crossings (63.1 mV at ff and
  -40 C, 64.7 mV at ff with ``wcs`` passives) and met at ss and 85 C (53.7 mV). At 1.32 V the same droop is 4.8
  and 4.9 % of the supply, and the encoder it slows is at 175 to 185 ps there, against 600 ps. It binds nowhere
  in use, so the header and decoupling are not changed, and the case is listed in ``signoff/pending``.
- The preamp gain misses its block target of 6 here as at every corner.

The thinnest margins are the input-pair drain margin of tap 1 at ff, 1.08 V, 85 C (67 mV against 50), the
tap-1 offset there (2.34 mV against 2.5) and the preamp bandwidth at ff with ``wcs`` passives (628 MHz against
600).

Converter benches
-----------------

- A whole-converter ramp of 1.44 us at ``reltol=1e-4`` with a 20 ps step cap would have taken about 50 CPU
  minutes a corner (218 s for the first 100 ns). ngspice's default ``reltol=1e-3`` with a 100 ps cap took 80 s
  for the same 100 ns. KLU instead of Sparse made no difference, because the time goes into the PSP devices. The
  converter benches set ``reltol=1e-3`` for themselves until the fourth review, and the block benches keep
  ``1e-4``. Since then every converter bench takes trapezoidal integration at ``1e-4`` from
  ``benches/tolerance.sp`` (see Stops at clock edges). These times are
  from the ``ramp`` deck at tt on the schematic, cut to 100 ns and run by hand. The whole ramp at tt was also run
  both ways, the ``1e-4`` case by hand with a 100 ps cap (more than 37 CPU minutes, against about 20 for
  ``1e-3`` through ``signoff sim``): 13 of the 15 transition levels agree exactly, and two differ by one ramp
  sample (1.14 mV, 0.06 LSB).
- The first ``wakeup`` post-processing counted the sample taken 60 ps before ``en`` fell, whose code the
  isolation gates never let out, and so refused the run. A sample now counts only when its code would reach the
  outputs before power-down.
- The first ``ramp`` post-processing read the input at the ``vin`` pin, where kickback spikes between samples
  moved the window that drops the held ends of the ramp. The input level is now taken at the source ahead of its
  50 ohm, which carries no kickback and equals the settled pin voltage.
- At ss_cold (-40 C) the first cut's operating point with ``en`` low found no solution by gmin or source
  stepping, because the switched rail and everything on it were held only by femtoamp leakage, and ngspice fell
  back to its transient operating point (0.099 V on ``vddsw``). This was a floating-node defect, and the section
  on the power-down state gives its fix.

Stops at clock edges
--------------------

Until the fourth review the converter benches ran with gear integration at ``reltol=1e-3`` and stopped now and
then with "timestep too small ... trouble with node vdd" at the start of a rising clock edge, at a step near
1e-21 s. Each stop had been cured for its own bench (a 0.5 ns ramp cap, a hand rerun of a ``wakeup_mc`` sample
at ``1e-4``). The figures below are from scratch copies of the ``ramp`` run folder cut to 30 ns at ff_hot with a
1 ns step cap and no decoupling on ``vdd``, run with ngspice directly.

- The window stopped at 9.9375 ns, the start of the second rising edge, at 1.3200 V, and ran at 13 other
  supplies from 1.3186 to 1.3212 V in 0.2 mV steps. The stop is therefore rare and chaotic, about one clock
  edge in a hundred at ff_hot, which is why any change of the circuit or the bench moved it to another edge or
  removed it from one run. Bisecting the circuit on the failing edge showed exactly that: with the sequencer,
  the isolation gates, the clock gate or the switched rail replaced by a stand-in, or the supply resistance at
  1 mOhm, the window ran, and with the encoder's schematic in place of its extraction it stopped at the same
  instant. No block is the cause.
- The step that fails is the first one after the clock's breakpoint, where ngspice restarts at first order with
  a tenth of the edge (12.5 ps). Newton did not converge, and every retry at an eighth of the step failed too,
  down to the 1e-20 s floor. Each of the 12 tries used the full iteration limit (1212 iterations on the last
  point by ngspice's ``rusage``, 12012 with ``itl4=1000``), so more iterations change nothing, and neither did
  ``abstol=1e-9`` or Sparse in place of KLU.
- One failed step is fatal because the kit's MOS (PSP) and rppd (r3_cmc) models are OSDI devices. ngspice
  evaluates them at the last Newton iterate, with no predictor from the accepted history, and a rejected step
  does not restore the accepted solution (read in ngspice's ``niiter.c``, ``dctran.c`` and ``osdiload.c``). A
  retry therefore starts where the failed solve left off, and no smaller step recovers it.
- The node named is not the cause. ngspice names the first node in its order that fails the convergence test,
  and ``vdd`` is the second node of every converter deck, after the supply source's own.
- The state at the edge sits within the convergence tolerance of failing. Pausing the failing run at the
  breakpoint with ``stop when`` and resuming it, with nothing else changed, ran through. On the failing window
  ``method=trap``, ``trtol=1``, ``vntol=1e-4`` and 9.6 pF of cmim on ``vdd`` each ran, while
  ``chgtol=1e-12`` moved the stop to 5.21 ns. What makes the first restart step fail was not isolated further.

The repair is in the bench, stated once for every converter bench in ``benches/tolerance.sp``, and has two
parts: trapezoidal integration at ``reltol=1e-4`` with KLU, which made the stops rarer but did not remove them,
and a 40 ps step cap, which removes the mechanism that the one remaining stop showed (below). Three settings at
``1e-3`` were tried first on the whole slow-edge
``wakeup_mc`` study, which wakes the converter 240 times at ss_cold, each run through about 18 clock decisions.

- Gear at ``1e-3`` stopped at the clock breakpoints, as above.
- Plain trapezoidal integration (``xmu=0.5``), which the fourth review had seen run the whole ramp at three
  corners with a 1 ns cap, ran the 30 ns ramp windows at ff_hot at 1.319, 1.320 and 1.321 V and every converter
  bench at tt and ss_cold (``make tolerance``'s first pass, ``build/tolerance_undamped``). The study on it
  (commit 399a2b1, ``build/wakeup_mc_undamped``) stopped 4 of its first 117 runs with the same cascade,
  all at code 8, at 23.6, 40.4 and 80.4 ns. Two of them fell 0.48 ns after a rising clock edge, in the latches'
  decision, and one 3.6 ns after ``en``, while ``vddsw`` charged. A run of the third that saved every node
  showed ``clkl`` alternating in sign from one 100 ps step to the next (+46, -15, +16, -1, +8 mV) while the
  clock was low, the trapezoidal rule ringing on a node whose time constant is a small part of the step.
- Damped trapezoidal integration (``xmu=0.3``) ran those four decks and gear's failing window, but the study
  on it (commit e700feb, ``build/wakeup_mc_damped``) stopped 9 of its first 35 runs, at code 1, each 0.4 to
  0.5 ns after a rising clock edge, in the latches' decision.

At ``1e-4`` the step follows the latches' regeneration closely, and the block benches (``offset``, with its
thousands of latch decisions a sign-off run, ``latch_hold``, ``encoder_delay``) have run there, under gear,
without a stop. On a wake-up deck trapezoidal integration at ``1e-4`` took 1.7 times as long as at ``1e-3``,
and gear at ``1e-4`` 2.4 times, and both ran the stopped decks that were tried (samples 15 and 16 of code 8)
and gear's failing window. The whole ``wakeup_mc`` study at ``1e-4``, with the 100 ps that ngspice then took
as its cap, ran its 240 runs without a stop (Wake-up over mismatch, commit 5d2e99f).

The converter benches' figures are below: at trapezoidal reltol 1e-3 with the earlier caps (``make
tolerance``'s first pass on commit 68477c1, ``build/tolerance_undamped``), at 1e-4 with the earlier caps (the
clean-clone sign-off run of commit 722412c), and at 1e-4 and 1e-5 with the 40 ps cap below (``make tolerance``
on commit 2e2a2e3, ``build/tolerance``, both passes from the same netlist). The netlists of 68477c1 and 722412c
differ only by the zero-volt supply feeds of the power bench.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - 1e-3, earlier caps
     - 1e-4, earlier caps
     - 1e-4, 40 ps cap
     - 1e-5, 40 ps cap
   * - ramp, tt
     - Largest DNL magnitude (LSB)
     - 0.0498
     - 0.0541
     - 0.0541
     - 0.0541
   * - ramp, tt
     - Transitions 1, 8 and 15 (mV)
     - 74.57, 201.43, 327.14
     - 73.43, 200.29, 327.14
     - 73.43, 200.29, 327.14
     - 73.43, 200.29, 327.14
   * - ramp, ss_cold
     - Largest DNL magnitude (LSB)
     - 0.0498
     - 0.0498
     - 0.0498
     - 0.0498
   * - ramp, ss_cold
     - Transitions 1, 8 and 15 (mV)
     - 74.57, 201.43, 327.14
     - 74.57, 201.43, 327.14
     - 74.57, 201.43, 327.14
     - 74.57, 201.43, 327.14
   * - wakeup, tt
     - First correct code, wakes 1 and 2 (ns)
     - 20.56, 18.35
     - 20.54, 18.37
     - 20.54, 18.37
     - 20.54, 18.37
   * - wakeup, tt
     - valid, wakes 1 and 2 (ns)
     - 70.71, 63.54
     - 70.65, 63.48
     - 70.65, 63.48
     - 70.65, 63.48
   * - wakeup, ss_cold
     - First correct code, wakes 1 and 2 (ns)
     - 30.92, 28.72
     - 30.89, 28.70
     - 30.89, 28.71
     - 30.89, 28.71
   * - wakeup, ss_cold
     - valid, wakes 1 and 2 (ns)
     - 66.20, 64.02
     - 71.12, 63.93
     - 71.12, 63.93
     - 71.11, 63.93
   * - wakeup, ss_cold
     - vrefn lift (mV), supply peak (mA)
     - not tabulated
     - not tabulated
     - 37.07, 5.339
     - 37.14, 5.339
   * - power, tt
     - Active power (mW)
     - 1.617
     - 1.615
     - 1.615
     - 1.614
   * - power, ss_cold
     - Active power (mW)
     - not tabulated
     - not tabulated
     - 1.298
     - 1.299
   * - powerdown, tt and ss_cold
     - Current (uA)
     - 0.0202, 0.0061
     - 0.0166, 0.0007
     - 0.0155, 0.0016
     - 0.0140, 0.0005
   * - powerdown_start, tt and ss_cold
     - Bias mirror from its rail (mV)
     - 0.106, 5.45
     - 0.106, 5.45
     - 0.106, 5.45
     - 0.106, 5.45
   * - register_timing, tt
     - Hold margin (ps), clock to output (ns)
     - 872.8, 0.605 to 0.641
     - 882.5, 0.586 to 0.627
     - 881.6, 0.587 to 0.623
     - 880.0, 0.586 to 0.624
   * - register_timing, ss_cold
     - Hold margin (ps), clock to output (ns)
     - 1431, 0.951 to 1.014
     - 1435, 0.948 to 1.013
     - 1434, 0.948 to 1.015
     - 1431, 0.950 to 1.016

At the chosen tolerance and cap every transition level of both ramps equals the level at 1e-5, both wakes'
first correct codes and ``valid`` agree within 10 ps, and power within 0.03 %. The hold margins move by up to
2.2 ps, and the power-down currents, 0.5 to 16 nA against the 2 uA limit, by up to 1.5 nA. From 1e-3 to 1e-4, two
ramp levels at tt moved by one ramp sample (1.14 mV), so the levels at 1e-3 had not converged to a sample
there, and at ss_cold ``valid`` of the first wake came one period later, where the synchroniser's first stage
catches or misses the short first ``clkr`` pulse. The 40 ps cap moved no figure at the resolution of the table.
The agreement's windows 1, 8 and 15 read the same brackets at 1e-4 and 1e-5 with the cap (73.20 to 74.14,
200.02 to 200.96 and 325.91 to 326.85 mV; ``build/tolerance/agreement`` on the same commit), in 5.2 and
11.4 CPU-minutes.

The margin runs at reltol 1e-4 with the ramp's 1 ns cap (``signoff sim`` on commit 722412c) did not all run
through. The first 30 ns of the ramp ran at every corner's supply and 1 mV either side, and the whole ramp ran at
ff_hot at 1.320 V (the sign-off run) and 1.321 V, but at 1.319 V it stopped at 190.72 ns, 0.78 ns after a rising
clock edge, with the same "timestep too small ... vdd" as the stops at 1e-3. What makes that step fail was found
on a copy of the stopped run folder cut to 192 ns, which stopped at the same instant in 4 CPU-minutes (``/tmp``
scratch copies, ngspice directly). Paused after its 4080th accepted point and resumed, which sets no breakpoint,
it stopped there again, and a copy that saved every node from 189 ns showed the step that fails.

- It is a latch deciding from balance. The ramp had reached tap 2 (0.0934 V at the input against 0.0935 V at
  the tap at that edge), and latch 2's ``pos`` and ``neg`` rose together to 0.52 V and sat there within a
  millivolt for 0.3 ns before they parted. Over the last accepted steps their difference grew with a time
  constant of 36 to 43 ps, while the step doubled from 34 to 68 ps. ngspice weighs the truncation error of each
  node against that node's own level, so a difference of a few millivolts on two nodes at 0.5 V hardly counts,
  and the step keeps growing through the exit.
- The next step is the one that failed, and the solver reported a singular matrix four times on it. Under the
  trapezoidal rule a mode that grows as exp(t/tau) enters the Jacobian as 2C/h - C/tau, which is singular at a
  step of twice the time constant (about 80 ps here) and ill-conditioned near it. Newton fails there, and with
  the kit's OSDI models the failed step cannot be retried from the last accepted point (above), so the run stops.
- The lone latch at ff_hot on ideal inputs at its balance point (a bisection of the input to 1e-15 V) leaves
  balance with a time constant of 36 to 50 ps, and the decision then saturates at about 0.65 ns after the edge
  whatever the input, as the simulator's own error decides it. Its steps grew to 108 ps through the exit. Sets
  of 400 decisions, with the input difference within 0.4 uV of the balance found at 0.33 V and common modes
  from 0.28 to 0.36 V, all ran under trapezoidal integration at reltol 1e-4 and 1e-3 and under gear at 1e-3
  with a 1 ns cap, so a failure needs a step to land near the singular point, which is why the stops were rare
  and moved with any change of the circuit.
- The trapezoidal stops at 1e-3 in the wake-up study fit the same picture: most fell 0.4 to 0.5 ns after a
  rising clock edge, in the latches' decision, and a wake passes every latch's input through balance while the
  preamps and bias settle, as the ramp's input crosses every tap. Gear's stops on the first step after a clock
  breakpoint are not explained by it; gear is no longer used.

The repair is a 40 ps step cap, the latch's regeneration time constant at ff_hot, the converter benches' fastest
corner, stated once beside the tolerance (``step_cap`` in ``benches/tolerance.sp``) and taken by every converter
deck's ``.tran``. A step is then 0.4 to 0.56 times the step at which the Jacobian of a regenerating latch
turns singular, over the time constants measured (36 to 50 ps). It replaces the ramp's 1 ns cap and the 100 ps that the other converter benches took from ngspice's
default, and it is not a cap that gets one run past a stop: it follows from the latch's time constant and holds
on every bench. On the stopped deck a 50 ps cap ran through the failing instant to 200 ns at 1.22 times the
processor time (300 against about 246 s), as the added steps fall where little moves.

The margin runs with the cap, at reltol 1e-4 (``make tolerance`` on commit 2e2a2e3, ``build/tolerance``), all
ran through: the whole ramp at ff_hot at 1.319, 1.320 and 1.321 V, with no missing code and 0.045 LSB of DNL at
each, and its first 30 ns at every corner's supply and 1 mV either side (tt at 1.199, 1.2 and 1.201 V, ss_cold
and ss_hot at 1.079, 1.08 and 1.081 V, ff_hot at 1.319, 1.32 and 1.321 V). A rare stop cannot be ruled out by a
set of runs. The cap removes the mechanism that was found, and the ``wakeup_mc`` study with it, about 4300
decisions of the 15 latches through the wakes, ran its 240 runs without a stop (Wake-up over mismatch).

- ``vdd`` carries 9.6 pF of cmim in the ``decap`` cell for its own reason, the charge that the macro draws at
  the clock edges and the wake, and it did not cure the stop (the review's whole ramp with it and gear at
  ``1e-3`` stopped at 619.9 ns). With the bench's 0.5 ohm and no inductance, the supply droop at the clock
  edges is resistive: ``encoder_delay`` gives 1.56 mV of ``vdd`` droop at ff and -40 C, 1.32 V, with the plates
  and 1.56 mV without, and 0.54 mV at ss_cold. The switched rail, behind its header, droops 64.3, 54.9 and
  67.0 mV at the three 1.32 V crossings with the plates, and 64.3 and 66.9 mV at two of them without, so the
  rail-droop target stays missed there (``signoff sim scripts/crossings.toml encoder_delay``,
  ``build/lead_crossing_droop`` and a copy without the plates).
- Every converter bench takes the 40 ps cap above. Before it the ramp took 1 ns between its clock edges, and
  the wake-up, power and power-down benches 100 ps, chosen for the output edges and supply currents that they
  time.

Benches for drawn cells
-----------------------

An extracted netlist names its devices ``X$N`` and its unlabelled inner nets ``\$N``, so a figure read from a
device or inner net of a drawn cell would stop its bench. Before the preamp and latch are drawn, the benches
read what an extraction keeps. The figures below are from ``signoff sim`` at tt, one bench a run, before and
after each move (``build/mine_*`` folders of the runs).

- ``power`` reads each block's current at its own supply feed, a zero-volt source at the top level
  (``vfeed_bias``, ``vfeed_replica``, ``vfeed_preamps``, ``vfeed_clkgen``, ``vfeed_rail``,
  ``vfeed_sequencer``), and the isolation gates and the decoupling draw the rest of ``vdd``. ``active_mw`` is
  1.61655 mW before and after. The preamps read 0.952663 against 0.952679 mW from their tail devices, and the
  switched rail 0.392164 against 0.39305 mW from its header. The enable inverters and pull-downs add at most
  1.3 nW. The rest of the rail's change is the header's terminal charge current, which its feed carries and its
  channel current does not (0.74 uA on average over the 64 periods, in a run that saved both), and it was not
  checked at a tighter tolerance. The split now adds up to the pin exactly.
- ``preamp_ac`` is a command bench (``python3 -m hulmux.blocks preamp_ac``) that writes ``cells/preamp.sp`` into
  its run folder as ``preamp_schematic`` and reads the drain margin from that copy, which sits on buffered
  copies of its instance's nodes and loads nothing that the real preamps see. A plain deck cannot hold the
  copy, because signoff drops the lines of every listed cell's subcircuit from the deck. Gain, bandwidth and
  current are read at the real instances' ports and feeds. Every figure is the same before and after to the six
  digits printed (gain 4.23405, 719.226 MHz, 168.936 mV).
- ``register_timing`` keeps reading ``cp`` and ``cn`` inside ``outreg``, because the register's clock port
  leads the master's closing by the 121 ps of the register's own clock buffers, and a hold margin from the port
  would read 993.7 against 872.8 ps. ``outreg`` must label both nets on metal when it is drawn.
- The model's block runs read ports only (see Behavioural model).

These inner nets are read by benches of ``signoff/hulmux.toml`` and must be labelled on metal in the drawn
cells:

.. list-table::
   :header-rows: 1

   * - Row
     - Net
     - Cell
   * - ``powerdown_tail1``, ``powerdown_tail15``
     - ``tail``
     - ``preamp``
   * - ``powerdown_bias_return``, ``powerdown_bias_source``, ``powerdown_bias_mirror``
     - ``switched``, ``source1``, ``mirror``
     - ``bias``
   * - ``powerdown_clock_stack``
     - ``stack``
     - ``clkgen``
   * - ``powerdown_latch8_tail``
     - ``tail``
     - ``latch``
   * - ``powerdown_isolation_stack``
     - ``mid``
     - ``hulmux_isolation``, drawn with the core
   * - The hold margin and clock-to-output figures of ``register_timing``, which no row holds
     - ``cp``, ``cn``
     - ``outreg``

The other nets of these rows (``vddsw``, ``outp1``, ``outn1``, ``outp15``, ``outn15``, ``sense``, ``t8``,
``q0``) are nets of the top level, which leaf extraction keeps, and they need labels once the macro is
extracted flat. ``latch_hold`` loads its latch with a copy of the latch's clock-pin devices, which will not
follow a drawn latch. The macro's LVS netlist must join each ``vfeed_*`` source's two nets into ``vdd``.

Behavioural model
-----------------

The model (``hulmux/model.py``) draws ladder and comparator mismatch on block figures that its bench simulates
at the corner of the run: the ladder's DC taps, the preamp's gain, pole and ``.noise`` into its latch, and the
threshold sensitivity of a tap-1 comparator to each mismatch term of the kit. The sensitivities come from one
deck (``benches/model_thresholds.sp``) that holds a nominal comparator and 43 perturbed copies on the shared
ladder, bias and clock, each with one term moved by 3 sigma, and finds all 44 thresholds in one bisection of
+-8 mV in 11 halvings (7.8 uV). The copies are written from the preamp and latch as they stand in the run's
netlist, so a change to either cell reaches the model. One side of each matched pair is perturbed and its
mirror adds the same variance. The devices that both sides share (tails, clock inverter, load switch) and the
power-down devices are left out, because they move both sides alike or are off.

These figures are from ``signoff sim`` of the ``model`` bench on the first cut of the model, 2000 draws each
(``build/sim-model``, ``build/sim-model-cold``, ``build/sim-model-tt108``), against the 50-sample transistor
Monte Carlo of the ``offset`` bench at tap 1:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model offset sigma (mV)
     - Monte Carlo, 50 samples (mV)
     - Noise estimate (mV rms)
     - CPU of one model run
   * - ss_hot
     - 1.675
     - 1.44 (1.71 over 300 samples)
     - 0.44
     - 2 min 56 s
   * - ss_cold
     - 1.364
     - 1.23
     - 0.30
     - 2 min 53 s
   * - tt, 1.08 V
     - 1.635
     - 1.42
     - 0.38
     - 2 min 41 s

The clean-clone sign-off run of 9d684ef gave the same sigma and noise at ss_cold and ss_hot, 100 % yield at
both and a median ENOB of 3.81 and 3.79 bits. The model reads 11 to 16 % above the 50-sample sigma, one to 1.6 standard errors of such a sigma, and within 2 %
of the 300-sample sigma at ss_hot. The largest terms at ss_hot, each for one side of its pair, are the preamp
pair's threshold (0.79 mV), the latch pair's threshold (0.57 mV) and length (0.32 mV), and the latch's NMOS and
PMOS cross pairs (0.37 and 0.33 mV). The NOR SR stage moves the threshold by exactly zero, because it acts after
the decision.

The nominal comparator, searched alone on tap 1 with the real ladder and bias, sits -0.066 mV from its tap at
tt, 0.020 mV at ss_hot and 0.043 mV at ss_cold (``signoff sim signoff/hulmux.toml model`` on commit 03013b3).
In the shared sensitivity deck, whose 45 comparators load tap 1, the same comparator sits 1.03, 2.18 and
2.53 mV above it. That lift is common to every copy in the deck and cancels in the threshold shifts, so the
model takes the nominal offset from the lone search and the shifts from the shared deck. Earlier versions of
these notes gave the deck's 2.2 to 2.5 mV as the comparator's own offset at the slow corners.

The offset terms, the pair checks and the perturbed copies are read from ``cells/preamp.sp`` and
``cells/latch.sp``, and the segment sizes from ``cells/ladder.sp``, so that the model keeps its sensitivities
when those cells are drawn and their extracted devices are named ``X$N``. The taps, gain, pole and nominal
offset still come from simulations of the netlist that signoff writes, read at ports only, and the ladder's
foot is taken as ``2*tap1 - tap2``. Every model figure at tt was the same before and after that move (57 offset
terms identical, commits 68477c1 and 369561b).

- Every comparator takes the tap-1 sigma. The transistor Monte Carlo gives more at tap 15 (1.88 mV at ss_hot).
  With that sigma on every comparator the model still gives 100 % yield on the ss_hot parameters above, and the
  yield first falls below 99 % near 3.0 mV of sigma (98.55 %, and 93.45 % at 3.5 mV), so the slow-corner yield
  row holds about 1.8 times its offset.
- The noise figure is an estimate. It covers the preamp and its loads into the latch's input capacitance, from
  ``.noise``, and not the latch's own noise, because ngspice has no periodic noise analysis and its devices are
  silent in transient. At ss_hot it is 0.44 mV, above the plan's 0.4 mV budget, and no row holds it.
- The first sensitivity deck bisected in 12 halvings and a model run took 3 min 49 s at ss_hot. Each halving is
  an operating point and a transient of all 44 comparators, so 11 halvings (2 min 56 s) were kept. The coarser
  step moves a term's sigma by at most about 3 uV.
- The planted long segment doubles the drawn length of segment 9, but its contacts stay, so its resistance
  grows 1.85 times and code 8 is 0.744 LSB too wide, just under the 0.75 LSB of the yield row, where the plan
  expected about 1 LSB. The fault is still caught, because the offsets push about half the draws past the limit
  (59.9 % yield at ss_cold and 53.1 % at ss_hot in the clean-clone sign-off run of 9d684ef).
- The ``agreement`` bench first compared a threshold search of the 15 comparators with the same search at tap 1,
  so it could not fail for an error of the model (0.0012 LSB, three bisection steps). It now takes the model's
  parameters from the nominal block runs and the tap-1 search, and lays a staircase of eight levels 0.05 LSB
  apart about each level that the model predicts, with a settling sample ahead of each window. The whole
  converter runs on that staircase at 200 MS/s, the model's own taps, offset, preamp pole and encoding run on
  the same one, and both are read into levels by one function, which fails a level more than 0.175 LSB from
  the model's. At tt the transistor levels sat 0.94 mV below the model's at transitions 1 and 8 to 15, 0.05 LSB
  (``signoff sim``, ``build/model/agreement``, 10.6 CPU-minutes). At ``reltol=1e-4`` the first version read
  0.10 LSB, every level one step lower, and it read the middle of each bracket, so true errors of 0.126 to
  0.174 LSB all printed 0.15 and passed.
- Each transistor level is now read at the edge of its bracket farther from the model's level, and each window
  holds twelve levels, reaching 0.275 LSB either side, so a level past the limit prints above it. A scratch
  study of windows 1, 8 and 15 alone at tt (now ``scripts/agreement_tolerance.py`` in ``make tolerance``) read
  the same brackets at reltol 1e-4 and 1e-5 (-0.075 to -0.025 LSB at windows 1 and 8, -0.125 to -0.075 LSB at
  window 15), while at 1e-3 window 15 sat one step higher. The bench runs at the converter benches' reltol
  1e-4 and reads 0.125 LSB at tt, transition 15, in about 22 CPU-minutes (the clean-clone sign-off run of
  722412c).
- ngspice finds a relative ``.include`` from the folder of the file that holds it, so the
  ``build/sequencer/sequencer.sp`` that ``cells/hulmux.sp`` includes was not found from a run folder. The
  agreement bench writes the top into its own deck with each include made absolute, and includes the kit's
  standard cells from ``$PDK_ROOT``, because a command bench's netlist holds only the blocks it lists.
- The first staircase stepped the input 2 ns after the sampling edge, while a decision near a threshold could
  still run. It now steps 0.5 ns after the falling edge, with the latches in reset, and settles for 1.9 ns,
  about nine preamp time constants.

Wake-up sequencer
-----------------

``en`` low clears every flop of ``rtl/sequencer.sv``. A synchroniser with its first input tied high releases a
counter, and ``valid`` rises on the 14th rising edge of ``clkr`` after ``en``, counting the edge that sets the
first stage, and stays high until ``en`` falls. The count comes from the worst first wake over mismatch at
ss_cold (the table below) with at least 25 % margin.

- The first count, 11, came from one nominal wake of the sign-off run, 36.0 ns at ss_cold, so ``valid`` had to
  rise after 45 ns. With 10 edges the Icarus bench's phase sweep put ``valid`` 42.65 ns after ``en``. The clock gate passes a high
  clock as soon as ``en`` rises, so the first edge can come with ``en`` and the second half a period later. The
  count is 11, which gives 47.5 ns at the earliest phase and 57.5 ns at the latest.
- In the converter benches the clock is high when ``en`` crosses mid-supply, so the first ``clkr`` edge follows
  ``en`` by 0.16 to 0.33 ns. The first stage caught that edge at tt, ss_cold and ff_hot in a scratch run of the
  clock gate, sequencer and isolation gate from the kit's cell netlists, and ``valid`` rose 0.2 to 0.5 ns after
  the 11th edge and was below 0.01 mV 1 ns after ``en`` fell.
- The flow's platform grid put TopMetal straps on a core too small for them and stopped with PDN-0185, so the
  sequencer has its own grid of a ring and Metal1 rails. The flow's ``make drc`` applies the chip-level density
  and fill rules, which a 70 um block cannot meet (15 errors), so the flow script runs the kit's deck with
  ``densityRules=false``. ``en`` reaches only the asynchronous clears and the first stage, whose input is
  constant, so it is timed with a 5 ns maximum delay and no hold check. Without a constraint its paths were
  left untimed and ``check_setup`` said nothing.
- The converter first simulated the netlist of the flow's own synthesis (20 cells), while the sign-off flow
  routed another run. ``make sequencer`` now runs the flow once through routing and converts its final
  netlist (26 cells: three clock buffers, a clock-tree dummy inverter and two port buffers more), and
  ``sequencer_flow`` judges that same run. The final netlist holds no fill cell, and the generator skips any
  cell with no device in the kit's netlist and keeps the diode-only antenna cell, whose diodes load the net
  they protect. Power-down current at tt moved from 0.0136 to 0.0140 uA (``powerdown``, ``signoff sim``).
- ``en`` is the only reset, so ``en`` must be low while ``vdd`` ramps. The Icarus bench first set ``en`` low in
  its declaration, where the simulator sees no falling edge, so the RTL's flops stayed unknown through every
  later wake, while the kit's flip-flops hold their clear as a level. The bench now drives ``en`` low after a
  zero delay at time zero, with the clock running, and fails on any unknown flop before and after the first
  edge.
- With the sequencer in the converter, the first scratch runs gave ``valid`` 50.47 ns after both wakes at tt,
  29.86 ns after the first correct code (``wakeup``, ``build/lead-wv``), and 0.826 uA of power-down current at
  ff_hot against 0.62 before (``powerdown``, ``build/lead-pdv``). In the clean-clone sign-off run of 9d684ef ``valid`` rose 50.3 to
  50.8 ns after enable at the four corners, at least 14.8 ns after the first correct code (ss_cold), and the
  routed block had 2.272 ns of setup slack (slow), 0.129 ns of hold slack (fast) and no violation.

Wake-up over mismatch
---------------------

``make wakeup-mc`` runs the first wake of ``wakeup`` at ss_cold from the power-down operating point, over 20
mismatch samples with signoff's fixed seeds, at the centres of codes 1, 8 and 14, with ``en`` crossing half
``vdd`` 0.0625 ns after a rising ``clk`` edge and 2.25 ns after it, late in the clock-high phase, on a 100 ps and
a 10 ns edge (10 to 90 %). Each run goes on to at least three reads of the code after ``valid``, so that a latch
that reads right by chance before it has woken cannot set the figure. The table is from ``signoff sim
scripts/wakeup_mc.toml wakeup_mc --corner ss_cold -j 8`` on commit 2e2a2e3 (``build/wakeup_mc``, 240 runs of
112 ns at the converter benches' reltol 1e-4 and 40 ps step cap, at the lowest priority beside the tolerance
study and a sign-off run). That was the earlier latch. The latch of commit 77eebec decides 0.4 to 0.6 ns later
at ss_cold (a scratch deck of one latch, 20 mV to 10 uV), and this study, about 9 CPU-hours, was not rerun on
it; the ``wakeup`` rows of the sign-off run cover the new latch at the four corners without mismatch.

.. list-table::
   :header-rows: 1

   * - Code
     - ``en`` edge, 10 to 90 % (ns)
     - ``en`` after the ``clk`` edge (ns)
     - Runs
     - Worst enable to first correct code (ns)
     - Worst sample
     - Least ``valid`` margin (ns)
     - Least reads after ``valid``
   * - 1
     - 0.1
     - 0.0625
     - 20
     - 31.00
     - 17
     - 35.11
     - 5
   * - 1
     - 0.1
     - 2.25
     - 20
     - 38.72
     - 15
     - 25.20
     - 4
   * - 1
     - 10
     - 0.0625
     - 20
     - 40.91
     - 15
     - 25.20
     - 4
   * - 1
     - 10
     - 2.25
     - 20
     - 33.79
     - 17
     - 35.13
     - 4
   * - 8
     - 0.1
     - 0.0625
     - 20
     - 35.97
     - 19
     - 30.13
     - 5
   * - 8
     - 0.1
     - 2.25
     - 20
     - 33.78
     - 19
     - 30.13
     - 4
   * - 8
     - 10
     - 0.0625
     - 20
     - 35.97
     - 19
     - 30.13
     - 4
   * - 8
     - 10
     - 2.25
     - 20
     - 38.78
     - 2
     - 30.13
     - 4
   * - 14
     - 0.1
     - 0.0625
     - 20
     - 30.97
     - 6
     - 35.15
     - 5
   * - 14
     - 0.1
     - 2.25
     - 20
     - 33.77
     - 1
     - 30.16
     - 4
   * - 14
     - 10
     - 0.0625
     - 20
     - 35.95
     - 7
     - 35.15
     - 4
   * - 14
     - 10
     - 2.25
     - 20
     - 33.79
     - 17
     - 35.13
     - 4


The worst is 40.91 ns, so ``valid`` must not come before 51.14 ns. The 14th edge gives 62.5 ns at the
earliest (1.53 times the worst), so the count stays at 14, and ``valid`` comes 62.5 to 72.5 ns
after ``en``, well within 200 ns. Twelve edges (52.5 ns, 1.28 times) would also hold the 25 % rule on
this study. The count is not lowered now, because the study is run again on the extracted comparators next,
where the wake can only grow with the drawn wiring, and a lower count would change the routed sequencer twice.
``valid`` came at least 25.20 ns after the first correct code, and every run read the code four times or more
after ``valid``. No run stopped. The same study on commit 5d2e99f, before the step cap, when the converter
benches took ngspice's 100 ps, gave the same worst within 0.01 ns and every other figure of the table within
0.01 ns, also with no stop.

- On a 10 ns edge the wake and ``valid`` move by one or two clock periods against the 100 ps edge at the same
  phase, either way (40.91 against 31.00 ns at code 1 just after the clock edge, 33.79 against 38.72 ns late in
  the clock-high phase), because the macro's enable inverters switch away from half ``vdd``, where the figures
  are timed, and so meet another clock edge. ``valid`` comes up to 71.1 ns after ``en``. The count is taken from
  the earliest ``valid``.
- The earlier study of the third review's repairs, on 100 ps edges alone with gear at reltol 1e-3 (commit
  4020a50, 120 runs of 82 ns), gave a worst of 45.94 ns at code 1, sample 3, and one run stopped with "timestep
  too small". On the repaired schematics the same sample reads 30.92 ns. The figures of the two studies differ
  by whole clock periods, because a wake counts from the first sample after which every code stays correct.
- The first two attempts at this study, at reltol 1e-3, stopped runs (see Stops at clock edges) and were
  abandoned. Their completed runs gave a worst of 40.93 ns (117 runs, undamped) and 40.91 ns (26 runs, damped),
  in line with the table.
- Whether the synchroniser's first stage catches the short first ``clkr`` pulse when ``en`` rises late in the
  clock-high phase depends on the sample, so ``valid`` comes one period apart across the samples at that phase.

Transistor ENOB
---------------

``make enob`` runs the whole converter on a coherent full-scale sine of 90.625 MHz (29 cycles in 64 samples at
200 MS/s) at 1.08 V, outside CI, with the extracted encoder. On commit 77eebec, with the latch narrowed for the
offset at ff, 85 C, 1.08 V and the converter benches' trapezoidal reltol 1e-4, it gave 3.697 bits at ss_cold,
3.854 at ss_hot and 3.736 at tt (``build/enob``, 18 CPU-minutes for the three), against the 3.7-bit stretch
target, which ss_cold misses by 0.003 bit. On commit a638aa3, at the converter tolerance of then and with the
earlier latch, it gave 3.699, 3.775 and 3.788, and the first runs, before the sequencer was added, 3.711, 3.735
and 3.788. One or two codes of the 64 moving by 1 LSB make that much
difference on so short a record. An ideal 4-bit quantiser reads only 3.905 bits on the same 64 input levels, because so short a record
does not spread the quantisation error evenly. A scratch run at ss_cold with 128 samples (57 cycles, 89.06 MHz)
gave 3.785 bits against 3.948 ideal, so the 64-sample figure reads about 0.07 bits low there.

The model's ENOB is the median over its draws on a coherent record of 4096 samples with 1855 input cycles
(90.58 MHz at 200 MS/s), on which an ideal 4-bit quantiser reads 3.958 bits, because the full-scale sine dwells
at its peaks inside codes 0 and 15. On 64 samples the figure depends on where the samples fall. Swept over one
clock period, the nominal model reads 3.771 to 3.901 bits at tt and 3.773 to 3.901 at ss_hot and ss_cold,
against 3.818, 3.816 and 3.827 on the long record (``signoff sim`` of ``model`` on commit 03013b3). To compare
with a transistor run at its own sampling edges, run ``python3 -m hulmux.model PARAMETERS --at CODES``, which
has been run only on a synthetic record so far. At ss_hot 58 of the 64 codes matched an ideal quantiser at the sampling instant,
which falls 170 to 210 ps after the clock edge, and the six others were 1 LSB off.

Sign-off cost
-------------

The first cut's sign-off run took 165 to 185 CPU-minutes, and the work since would have brought it near 250. The
figures below are from single runs with ``signoff sim`` at the corner named, one core each, compared with the
same bench before the change.

- ``offset`` searches a tap-1 and a tap-15 comparator together, each with its own instances and mismatch draws,
  so both cost what one did. The first search spans +-16 mV (6.4 sigma of the 2.5 mV limit) in 10 steps, and
  the clock's first edge moved from 2.5 ns to 0.3 ns, because each transient starts from its own operating
  point. At tt over seeds 1 to 8 the new search gave the old offsets within 25 uV, the two searches' half
  brackets added. The repeat search now spans +-0.25 mV about the first result in 4 steps, to the same 31 uV.
  It still exposes a second sample, which would move its result by up to 234 uV against the 50 uV row, and a
  run takes 14 transients instead of 20 (about 13 s at tt).
- A 100 ps step cap in the offset search moved a tap-15 threshold by 30 uV, because the latch's slow start was
  taken in long steps, so the search keeps 20 ps. The offset deck's first direct Newton step gave NaN from the
  zero start at every operating point, at tt and ss_cold, and the cause was not found. The deck sets
  ``noopiter`` and goes straight to gmin stepping.
- The ramp runs from ``vrefn`` to ``vrefp`` (50 to 350 mV) in 1.3125 us with no hold at either end, at the same
  16.4 samples a code, and uses KLU with a cap between the clock edges, which are breakpoints. The cap was
  1 ns until the third review: on the netlist of the third review's repairs, the clean-clone runs of 650acfa and
  914770f stopped the ramp at ff_hot with "timestep too small" on ``vdd`` at the start of a clock edge (at
  1.025 us without the preamp load switch, at 9.94 ns with it). A 60 ns window of the failing deck stopped at
  the same instant with the synthesis netlist of the sequencer and with the encoder's schematic, and ran
  through with ``reltol=1e-4``, ``trtol=1``, ``vntol=1e-5`` or a 0.5 ns cap. Over the whole ramp
  ``vntol=1e-5`` stopped at 1.165 us and the 0.5 ns cap ran through (19 CPU-minutes on a loaded machine, no
  missing code, 0.045 LSB of DNL, ``/tmp`` scratch copies of the run folder), so the cap was 0.5 ns. The cause
  was not found beyond the edge itself then. It is now (Stops at clock edges), and the cap is 1 ns again. At tt it
  took 524 s against 675 s, and all 15 transition levels moved by -0.29 or +0.86 mV, the shift of the sample
  grid. Codes 0 and 15 still get about 16 samples each.
- ``power`` uses KLU (137 s against 191 s at tt, 1.555 mW both ways). A 1 ns cap moved the power by 0.47 %, so
  it keeps 100 ps.
- ``encoder_delay`` and ``encoder_alone`` cap the step at 20 ps instead of 5 ps. At ss_cold ``encoder_delay``
  moved by +1.2 ps (118 s against 289 s) and ``encoder_alone`` by -4.2 ps.
- ``wakeup`` keeps both wakes of 250 ns, because a shorter window could not show the codes still correct past
  the 200 ns of the specification. A 1 ns cap stopped it with "timestep too small" at 11.7 ns at tt. KLU on the
  first cut found no power-down operating point at ss_cold, since the floating nodes left the matrix singular.
  With the power-down state defined, ``wakeup``, ``powerdown``, ``powerdown_start`` and ``register_timing`` use
  KLU, and ``wakeup`` at ss_cold gave the same 35.96 ns as Sparse.
- The configurations run side by side, and ``.ci/run`` times the whole of ``make check`` with the shell, which
  counts every process.
- The sequencer's 20 cells switch with ``clkr`` in every converter bench, and the model, agreement, sequencer
  and their two faults added their own runs. The clean-clone sign-off runs of 9d684ef and 4704e5a took 144.5
  and 129.6 processor minutes against 97.5 to 123.0 before. Each ramp took 12 to 14 minutes of wall time against at most 9.6, and
  each wake-up 5.5 to 6.1 against at most 4.7, so the sequencer adds about a third to the converter benches.
  The model, its fault and the agreement bench took 12 minutes, and the flow 1.2 minutes.
- The clean-clone sign-off run of ee22930 took 186.5 processor minutes and 29.2 minutes of wall time. Its
  ramps took 63.1 CPU-minutes over four corners with the 0.5 ns cap, the clocked agreement bench 9.5, and the
  ``isolation_hold`` fault 12 short runs.
- The clean-clone sign-off run of 722412c took 294.7 processor minutes and 69 minutes of wall time, for its
  first 50 minutes beside the wake-up study at the same priority, so its wall time is not that of an idle
  machine. The rise is the converter benches' tolerance, reltol 1e-4 where it was 1e-3 (about 1.7 times the
  cost of the ramps and wakes), and the agreement's twelve levels a window at 1e-4 (22 processor minutes). It is
  above the 250 processor minutes that the project allows itself.
- The clean-clone sign-off run of 35e52db, with the 40 ps step cap, took 192.9 processor minutes and 31 minutes
  of wall time, with the wake-up study beside it at the lowest priority (nice 19) and two layout jobs of a few
  processor minutes. Each ramp took at most 23.4 minutes of wall time and the agreement 18.2. The same benches
  on 722412c had each process's own time stretched by the study at equal priority, so most of the difference
  between the two runs is the load on the machine, not the cap.
