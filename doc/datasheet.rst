Hulmux datasheet
================

Hulmux is a 4-bit, 200 MS/s flash ADC hard macro on IHP SG13G2 for the pulse-detection baseband of an
impulse-radio UWB receiver. It converts a single-ended input of 0.05 to 0.35 V (1 LSB is 18.75 mV) on every
rising edge of ``clk``. You power it down between frames with ``en``, and it gives correct codes well within
200 ns of enable and raises ``valid`` once they are. Its encoder is a backward successive selection encoder,
whose static TCMUX gates select each binary bit straight from the thermometer code.

Every figure in this datasheet comes from the sign-off run named under `Performance`_ unless its text names
another run. The encoder is simulated from its extracted layout in every bench, and every other block from its
schematic with estimated wire loads.

Block diagram
-------------

::

            vrefp  vrefn           en                         clk
              |      |             |                           |
          +---v------v---+     +---v--------+            +-----v------+
          | ladder       |---->| bias       |            | clkgen     |<-- en
          | 16 x rppd    |tap8 | replica    |            +--+------+--+
          | PD switch    |tap13| loop       |               |clkl  |clkr
          +--+--------+--+     +-----+------+               |      |
             |tap1 .. |tap15         | vbp                  |      |
   vin ------v--------v--------------v---+                  |      |
          | 15 x preamp (PMOS in, rppd)  |                  |      |
          +--+--------+------------------+                  |      |
             |        |                                     |      |
          +--v--------v------------------+                  |      |
          | 15 x latch (StrongARM + NOR) |<-----------------+      |
          +--+--------+------------------+                         |
             | t, tb                                               |
          +--v-----------+  b3..b0  +--------+                     |
          | encoder      |--------->| outreg |<--------------------+
          | backward SSE |          +---+----+                     |
          +--------------+              | isolation (en)           |
                                        +--------------> d3..d0    |
                                 +-----------+                     |
                          en --->| sequencer |<--------------------+
                                 +-----+-----+
                                       | isolation (en)
                                       +---------------> valid

The latches, encoder and register run from a switched rail, ``vddsw``, behind a PMOS header with 9.6 pF of
decoupling. The ladder, bias loop, preamplifiers, clock gate, sequencer and isolation gates stay on ``vdd``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Description
   * - ``vin``
     - input
     - Analog input, 0.05 to 0.35 V
   * - ``vrefp``, ``vrefn``
     - input
     - References, 0.35 V and 0.05 V. The ladder draws about 180 uA from ``vrefp`` into ``vrefn``.
   * - ``clk``
     - input
     - Conversion clock, 200 MHz, 50 % duty
   * - ``en``
     - input
     - High to convert, low to power down. Asynchronous. Hold it low while ``vdd`` ramps.
   * - ``d3`` ... ``d0``
     - output
     - Output code, ``d3`` the MSB, held low while ``en`` is low
   * - ``valid``
     - output
     - High once the codes are correct after enable, low while ``en`` is low
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - Supply ``vdd``
     - 1.08 to 1.32 V
     - Corners at 1.08, 1.2 and 1.32 V
   * - Junction temperature
     - -40 to 85 C
     -
   * - ``vrefp``, ``vrefn``
     - 0.35 V, 0.05 V
     - Each through 20 ohm or less
   * - Input ``vin``
     - 0.05 to 0.35 V
     - Through 50 ohm or less
   * - Clock
     - 200 MHz
     - 100 ps edges, through 50 ohm
   * - Output load
     - 20 fF a pin
     -

The sign-off corners are tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, slow passives) and
ff_hot (1.32 V, 85 C, fast passives). The offset rows are taken at 1.08 V at tt, ss_cold, ss_hot and ff_hot,
so their ff_hot figure is fast transistors at 85 C and 1.08 V: 2.34 mV on tap 1 and 1.88 mV on tap 15 over the
rows' 50 samples, met, and 2.04 and 1.75 mV over 300 samples (``make offset300`` on commit 77eebec).

Performance
-----------

The table below lists every row of the specification and of the design's own block targets, with its limit,
its figure at tt, its worst figure and the corner where that occurs. Each row's words say whether it comes from
the model, the schematic or the extracted encoder, and the status is the one that ``signoff`` gave. A row
with mismatch gives the sigma of its samples. The table is written by ``make datasheet`` from the output
folders of the clean-clone sign-off run of commit cf4c586 (``.ci/run``, which runs ``signoff run`` on
``signoff/hulmux.toml`` and ``signoff/encoder.toml``).

.. include:: datasheet_rows.rst

``signoff`` calls a figure "on the schematic" while any block of its bench is simulated from its schematic,
although the encoder is extracted in every bench. Two rows are missed. The preamp gain, a block target of the
design that serves the offset, is 3.63 at ff_hot against 6, and three recorded attempts showed that the input
pair cannot reach it within the offset, bandwidth, drain margin and power rows, while the offset rows it serves
are met. The encoder skew, a stretch row, is 221 ps at ss_cold against 100 ps, because the paths through the
control inputs of the TCMUX gates settle last. The row's steps (0000 to 1111 and back) take at most 471 ps, but
the slowest control steps take up to 691 ps in the converter's bench and 664 ps in the encoder alone at ss_cold
(both from this run), beyond the
specification's 600 ps. The register takes the code a full period after the decision, so these
steps do not reach the outputs, and the encoder's redraw is to bring them within 600 ps.

The model and the transistors at 1.08 V with a full-scale sine near 90 MHz give these ENOB figures. The model
takes a coherent record of 4096 samples (1855 cycles, 90.58 MHz), on which an ideal 4-bit quantiser reads
3.958 bits, and on 64 samples its nominal figure moves from 3.773 to 3.901 bits with the sampling instant alone.
The transistor figures are from ``make enob``, outside CI, with the extracted encoder, on a 64-sample record of
90.625 MHz (29 cycles), on which an ideal 4-bit quantiser reads 3.905 bits, so the two rows are not on one
record.

.. list-table::
   :header-rows: 1

   * - ENOB at 1.08 V (bits)
     - ss_cold
     - ss_hot
   * - Model, median of 2000 draws on 4096 samples
     - 3.808
     - 3.789
   * - Transistors, whole converter (``make enob`` on commit 77eebec)
     - 3.697
     - 3.854

.. image:: transfer_tt.png

.. image:: dnl_tt.png

.. image:: offset_tt.png

Power
-----

Active power at tt (1.2 V, 200 MS/s, full-scale 90.625 MHz sine) is 1.63 mW against the 2.6 mW row. The
``power`` bench reads each block's current at its own supply feed, a zero-volt source at the top level, so the
split holds once the blocks are drawn. What is left of ``vdd`` is the isolation gates and the decoupling.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt (mW)
   * - Preamplifiers, 15
     - 0.953
   * - Latches, encoder and register (switched rail)
     - 0.402
   * - Clock gate
     - 0.055
   * - Sequencer
     - 0.050
   * - Isolation gates
     - 0.013
   * - Bias loop and replica
     - 0.101
   * - Ladder (``vrefp`` less what returns into ``vrefn``)
     - 0.052
   * - Total
     - 1.626

In power-down only leakage flows. The supply and reference current is 0.86 uA at ff_hot (1.32 V, 85 C), the
routed sequencer's cells included, and below 0.04 uA at the other corners.

Timing
------

A conversion starts on the rising edge of ``clk``, when all 15 latches decide. The register takes the code on
the next rising edge. ``d3`` ... ``d0`` first change 0.39 ns after that register edge at the fastest crossing
(ff, -40 C, 1.32 V, ``make crossings`` on commit 77eebec) and settle 1.01 ns after it at ss_cold, so
your receiver's hold check has 0.39 ns and its setup check the rest of the period. You take the code on the rising edge after it, so the
latency is two periods, 10 ns at 200 MHz, from the sampling edge to the edge that reads the code.

.. list-table::
   :header-rows: 1

   * - Register edge to ``d3`` ... ``d0`` (ns)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - First change
     - 0.58
     - 0.94
     - 0.93
     - 0.42
   * - Settled
     - 0.62
     - 1.01
     - 1.00
     - 0.44

The sequencer raises ``valid`` on the 14th rising edge of the register clock after ``en``, 62.5 to 72.5 ns after
enable depending on the phase and edge of ``en`` against ``clk``. The earliest ``valid`` is 1.53 times the slowest
first wake measured over 20 mismatch samples at ss_cold, at codes 1, 8 and 14, both phases of ``en`` and
``en`` edges of 100 ps and 10 ns (40.91 ns at code 1 on the 10 ns edge, ``make wakeup-mc`` on commit 2e2a2e3,
240 runs), so ``valid`` never rises before the codes are correct. The ``wakeup`` bench wakes first on a 10 ns
edge that crosses half ``vdd`` just after a rising ``clk`` edge, at the middle of code 8. After 20 ns of
power-down, during which the input moves to the middle of code 10, it wakes again on a 100 ps edge late in the
clock-high phase.

.. list-table::
   :header-rows: 1

   * - Corner
     - Enable to first correct code, worse wake (ns)
     - Enable to ``valid``, two wakes (ns)
     - ``valid`` after the first correct code, smaller wake (ns)
   * - tt
     - 20.5
     - 70.7, 63.5
     - 45.1
   * - ss_cold
     - 30.9
     - 71.1, 63.9
     - 35.2
   * - ss_hot
     - 25.9
     - 71.1, 63.9
     - 40.2
   * - ff_hot
     - 15.4
     - 70.4, 63.3
     - 50.1

Each wake asks the references and the supply for a burst of current while the ladder, the bias loop and the
switched rail charge. The ``wakeup`` bench measures it through its own source impedances (20 ohm on each
reference, 0.5 ohm on ``vdd``), so size your drivers for these figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``vrefn`` lifted above 0.05 V (mV)
     - Current sunk by ``vrefn`` (mA)
     - Current from ``vrefp`` (mA)
     - Supply peak (mA)
   * - tt
     - 40.8
     - 2.04
     - 0.197
     - 8.00
   * - ss_cold
     - 37.0
     - 1.85
     - 0.176
     - 5.34
   * - ss_hot
     - 36.4
     - 1.82
     - 0.174
     - 5.05
   * - ff_hot
     - 42.5
     - 2.13
     - 0.225
     - 10.7

.. image:: wakeup_ss_cold.png

Integration
-----------

Power-down and wake-up
  Drive ``en`` low to power down. The clock may keep running, because the clock gate holds both internal
  clocks low. ``d3`` ... ``d0`` and ``valid`` go low with ``en`` and stay low. Every node of the ladder, bias
  loop, preamplifiers and clock gate then rests at a rail. The latches' SR stages and the register are not
  cleared: once the switched rail has discharged, their nodes keep part of the last code for 5.6 us (ff_hot)
  to 159 us (tt), and for more than 10 ms at ss_cold (scratch runs of the converter). After a shorter
  power-down the first one or two reads after enable can repeat the last frame's code. After ``en`` rises,
  take codes only while ``valid`` is high. The codes before ``valid`` may be wrong by several LSB while the
  bias loop and the switched rail settle. A glitch of ``en`` low clears the sequencer, and ``valid`` then comes
  again a whole wake later.

  ``en`` presents 0.13 to 0.14 pF in power-down and 0.19 to 0.21 pF when enabled over the four corners
  (``en_capacitance``, small-signal at 10 MHz, schematic, ``signoff sim`` on commit 722412c, which no sign-off
  row runs). The count behind ``valid`` holds for ``en`` edges of up to
  10 ns from 10 to 90 %, the slowest that the wake-up study ran. The bias loop's start-up kick is driven from a
  buffered copy of ``en`` inside the macro, so a slower edge delays the wake only by the time ``en`` takes to
  reach the threshold of the enable inverters.

Power-up
  Hold ``en`` low while ``vdd`` ramps. The macro has no power-on reset, so with ``en`` high during the ramp the
  sequencer starts in an arbitrary state, and ``valid`` can be high at once or rise after the wrong number of
  clock edges, before the codes are correct. Taking ``en`` low once clears it, and the next wake gives
  ``valid`` after the full count.

References
  The ladder is 16 rppd segments of about 100 ohm and a 20 ohm power-down switch at the ``vrefn`` end, with
  0.5 pF on each tap. It draws 178 uA at tt. Source resistance on ``vrefp`` and ``vrefn`` shifts every tap
  alike, so it gives a gain and offset error but no DNL. Each ohm on ``vrefp`` moves the mid-scale transition
  down by 0.089 mV (0.0047 LSB), and each ohm on ``vrefn`` moves it up by 0.088 mV, so equal resistances on
  the two pins leave it in place. Each ohm on either pin shortens the span from the first to the last
  transition by 0.15 mV (0.008 LSB), so the 20 ohm of the benches on each pin gives 6.2 mV (0.33 LSB) of gain
  error against ideal references (a DC run of the ladder alone at tt with 0 to 40 ohm on each pin, schematic).
  With those sources the first transition sits about 6 mV above its ideal 68.75 mV. Decouple both references
  at the macro.

Input
  The input drives 15 PMOS pair gates and their wiring. The benches drive it through 50 ohm, and the ENOB
  figures above include that source.

Supply
  ``vddsw`` carries its own 9.6 pF, which holds its droop to the block target of 54 mV at the slow corners.
  ``vdd`` carries 9.6 pF of cmim inside the macro, which takes the charge of each clock edge and of the wake
  within a few picoseconds. Through the benches' 0.5 ohm the droop of ``vdd`` at the clock edges is about
  1.6 mV at the fastest corner, and it is resistive, so decouple ``vdd`` at the package as for any 200 MHz
  logic load of about 2 mW.

Layout
  Only the encoder is drawn (124.3 by 38.2 um, 108 devices, DRC and LVS clean). Every bench simulates its
  KLayout-PEX extraction, 199.5 fF of capacitance, of which 171.8 fF load signals and the rest lies between
  ``vdd`` and ``vss``. The other blocks are schematics, so a drawn comparator array will add wiring that these
  figures do not hold.

.. image:: encoder_layout.png
