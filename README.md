# Hulmux

Hulmux is a 4-bit, 200 MS/s flash ADC hard macro on IHP SG13G2 for the pulse-detection baseband of an
impulse-radio UWB receiver. The receiver powers it down between frames, and it must give correct codes within
200 ns of enable. Its input spans 0.05 to 0.35 V single-ended, so 1 LSB is 18.75 mV.

The encoder is a backward successive selection encoder. Static TCMUX gates, !(U + L·D) and !(B + A·C), alternate
level by level under late-mode control, one control inverter each, and select every binary bit straight from the
thermometer code with no one-out-of-n stage. The gates are sized by logical effort at equal stage effort, and
delay inverters bring the four bits to four stages each ("Design of the Successive Selection Encoder by the
Logical Effort for High Speed Flash ADCs", sections II.3 and III).

```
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
```

The latches, encoder and register run from a switched rail behind a PMOS header, and the ladder, bias, preamps
and clock gate stay on `vdd`. A conversion starts on the rising edge of `clk`, when all 15 latches decide. Each
latch's NOR SR stage holds its decision until the next one, so the register takes the code on the following
rising edge, a full period later, and a late decision of a few microvolts still reaches it settled. `d3 ... d0`
first change 0.40 ns after that register edge at the fastest crossing (ff, -40 C, 1.32 V) and settle 1.03 ns
after it at ss_cold, and your receiver takes them on the rising edge after it. The latency is therefore two periods, 10 ns at 200 MHz, from the sampling edge to the edge that reads
the code.

When `en` is low, the header is off and `vddsw` is discharged, the ladder switch is open, every preamp and the
bias loop are off with their outputs pulled to `vss`, both internal clocks are held low, the wake-up sequencer is
cleared, and the isolation gates hold `d3 ... d0` and `valid` low. Every node of the ladder, bias, preamps and
clock gate then rests at a rail. The latches' SR stages and the register are not cleared, and part of the last
code stays on their nodes for microseconds to milliseconds after `en` falls, so after a short power-down the
first one or two reads can repeat the last frame's code. After `en` rises, the sequencer (`rtl/sequencer.sv`,
routed in the kit's standard cells) synchronises it and raises `valid` on the 14th rising edge of the register
clock, 62.5 to 72.5 ns after enable, which is 1.53 times the slowest wake-up measured over mismatch, 40.91 ns at
ss_cold on enable edges of 100 ps and 10 ns (`make wakeup-mc`, 240 runs).
Take codes only while `valid` is high. Hold `en` low while `vdd` ramps, because it is the sequencer's only
reset.

The datasheet, `doc/datasheet.rst`, gives every row with its typical and worst figure, power by block, timing
and integration notes.

## Results

Every figure below comes from one whole sign-off run, `.ci/run` on a clean clone of commit cf4c586 with an empty
HOME (`make check`: `signoff run` on `signoff/hulmux.toml` and `signoff/encoder.toml`). The encoder is drawn, and
every bench simulates its KLayout-PEX extraction. The routed sequencer is simulated from the kit's transistor
netlists of its standard cells, and every other block from its schematic with estimated wire loads. Corners are
tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, slow passives) and ff_hot (1.32 V, 85 C, fast
passives). The offset rows are taken at 1.08 V at tt, ss_cold, ss_hot and ff_hot, so their ff_hot column is fast
transistors at 85 C and 1.08 V, where tap 1 gives 2.34 mV, met. The converter benches run trapezoidal
integration at reltol 1e-4 with a 40 ps step cap (`benches/tolerance.sp`), the block benches gear at 1e-4. `signoff run
signoff/encoder.toml` ends SIGNOFF PASS, and `signoff run signoff/hulmux.toml` ends SIGNOFF OPEN, with the preamp
gain target recorded as out of reach.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- | --- |
| Missing codes, slow ramp | 0 | 0 | 0 | 0 | 0 |
| Falling steps on a rising ramp | 0 | 0 | 0 | 0 | 0 |
| Largest \|DNL\| (LSB) | 0.5 | 0.045 | 0.050 | 0.050 | 0.045 |
| Encoder delay, 0000 to 1111 and back, in the converter bench (ps) | 600 | | 471 | 464 | |
| Encoder delay, encoder alone (ps) | 600 | | 431 | 426 | |
| Encoder, slowest step alone, 0001 to 0010 (ps), not held by a row | | | 664 | 652 | |
| Encoder skew, every step, in the converter bench (ps), stretch | 100 | | 221 | 213 | |
| Switched-rail droop in the encoder bench (mV), block target | 54 | | 31.9 | 37.6 | |
| `vdd` droop in the encoder bench (mV) | | | 0.50 | 0.48 | |
| Offset sigma, tap 1, 50 samples at 1.08 V (mV) | 2.5 | 1.88 | 1.65 | 1.93 | 2.34 |
| Offset sigma, tap 15, 50 samples at 1.08 V (mV), block target | 2.5 | 1.59 | 1.38 | 1.64 | 1.88 |
| Repeat of the offset search on one sample (uV), block target | 50 | 16 | 16 | 16 | |
| Model yield, 2000 draws at 1.08 V (%) | 99 min | | 100 | 100 | |
| Model ENOB, 90.6 MHz at 1.08 V, median of the draws on 4096 samples (bits), stretch | 3.7 min | | 3.81 | 3.79 | |
| Model against the clocked converter's transition levels, far edge of each bracket (LSB) | 0.15 | 0.125 | | | |
| Power-down current (uA) | 2 | 0.016 | 0.0016 | 0.040 | 0.86 |
| `vddsw` asleep, inputs at 0, 0.05 and 0.35 V (mV), block target | 5 | 0.0004 | 0.000006 | 0.0017 | 0.024 |
| Bias mirror node asleep, the farthest of 15 nodes from its rail (mV), block target | 10 | 0.11 | 5.45 | 0.021 | 0.082 |
| Operating points found only by the transient fallback, `powerdown_start` and `wakeup` | 0 | 0 | 0 | 0 | 0 |
| Enable to first correct code, worse of two wakes, the first on a 10 ns edge (ns) | 200 | 18.4 | 30.9 | 25.9 | 15.4 |
| `valid` after the first correct code, smaller of two wakes (ns) | 0 min | 45.1 | 35.2 | 40.2 | 50.1 |
| Bias loop phase margin (deg) | 60 min | 74.0 | 78.5 | 79.3 | 70.6 |
| Active power, 200 MS/s, full-scale 90.6 MHz sine (mW) | 2.6 | 1.63 | | | |
| Preamp gain, worse of taps 1 and 15, block target, out of reach | 6 min | 4.23 | 5.05 | 3.91 | 3.63 |
| Preamp bandwidth into its latch (MHz), block target | 600 min | 695 | 632 | 620 | 775 |
| Input-pair drain margin (mV), block target | 50 min | 169 | 239 | 148 | 93 |
| Latch output changes while `clk` is low | 0 | 0 | 0 | 0 | 0 |
| Far-wrong codes with a control tap's latch at 1 and 20 uV, block target | 0 | 0 | 0 | 0 | 0 |
| Register hold margin of the next decision (ps) | | 1160 | 1824 | 1835 | 853 |
| Register edge to the first change of `d3 ... d0` (ns) | | 0.58 | 0.94 | 0.93 | 0.42 |
| Register edge to `d3 ... d0` settled (ns) | | 0.62 | 1.01 | 1.00 | 0.44 |

The sequencer rows are one run each: its Icarus bench gives no failure, and its routed block has 2.271 ns of
setup slack at the slow corner, 0.129 ns of hold slack at the fast corner (5 % derate each) and no routing or DRC
violation. The five planted faults are caught: the ladder switch on the inverted enable draws 194.7 uA in
power-down at ff_hot, the long ladder segment takes the model yield to 58.4 % at ss_cold and 51.8 % at ss_hot,
the isolation gate without its input hold device leaves `q0` at 135 mV at ss_cold, the early `valid` gives 54
failures in the sequencer bench, and the miswired encoder fails LVS.

The DNL figures are at the resolution of the ramp, 16.4 samples a code. The offset columns are all at 1.08 V. At
ff, 85 C, 1.08 V, a corner that the earlier runs of the offset rows left out, tap 1 read 2.89 mV on the earlier
latch. The latch's tail now limits its input pair's current there, and its NMOS cross pair and input pair are
longer (design notes, Offset at ff, 85 C, 1.08 V). `make offset300` at that corner on commit 77eebec gives 2.04 mV
on tap 1 and 1.75 mV on tap 15 over 300 samples. The latch now decides later: 1 mV at ss_cold takes about 1.7 ns
from its clock edge, where it took 1.25 ns (a scratch deck of one latch), and the register's hold margins grew by
0.2 to 0.4 ns. The preamp gain misses its block target at every corner, and three recorded attempts showed it out
of reach within the offset, bandwidth and power rows, while the offset rows it serves are met. The encoder skew
misses its stretch target at both slow corners, and the encoder's slowest steps pass 600 ps on steps that the row
does not read. These, and the crossing of the ranges where the rail droop target is missed, are on the pending
list with their causes. `make enob` on commit 77eebec gives a transistor-level ENOB of 3.697 bits at ss_cold
(0.003 bit under the stretch target, listed as pending) and 3.85 at ss_hot on a 64-sample record, on which an
ideal 4-bit quantiser reads 3.90. The crossings, the 300-sample run, the ENOB runs, the tolerance runs and the
wake-up study are tabulated in `doc/design_notes.rst`.

![Transfer curve](doc/transfer_tt.png)

The transfer curve is the tt ramp of that sign-off run, and `make converter` writes the same plot. Its first
transition sits at 73.4 mV rather than 68.75 mV, because the bench's 20 ohm reference sources and the ladder
switch drop about 6 mV at the bottom of the ladder. This moves every tap alike and gives no DNL.

The encoder layout is drawn by `layout/encoder.py` (124.3 by 38.2 um, 108 devices). KLayout-PEX extracts
199.5 fF from it, 171.8 fF without the capacitance between `vdd` and `vss`, against 247 fF in Magic's
extraction (`make pex`). `doc/encoder_layout.png` is written from it by `layout/picture.py` (`make
doc/encoder_layout.png`).

![Encoder layout](doc/encoder_layout.png)

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| `vin` | input | Analog input, 0.05 to 0.35 V |
| `vrefp`, `vrefn` | input | References, 0.35 V and 0.05 V |
| `clk` | input | Conversion clock, 200 MHz |
| `en` | input | Enable, high to convert and low to power down. Hold it low while `vdd` ramps, because it is the sequencer's only reset |
| `d3 ... d0` | output | Output code, `d3` the MSB, held low while `en` is low |
| `valid` | output | High once the codes are correct after enable, low while `en` is low |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, KLayout, Magic and Netgen, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, pytest and matplotlib, and the
`signoff` command. KLayout-PEX (`klayout-pex` 0.6.12, on Python 3.12 or newer) extracts the encoder. `make
kpex` installs it in a venv of its own under `build/kpex`, from the first Python 3.12 or newer that it finds
(set `KPEX_PYTHON` to choose one), and `make pex` runs that rule first. Draw the encoder, which writes
`build/gds/encoder.gds`, extract it into `build/pex/encoder.spice`, and route the sequencer, which writes
`build/sequencer/sequencer.sp` from the flow's final netlist (the converter benches simulate both):

    make layout pex sequencer

`make converter` below runs these steps itself, so on a fresh clone it is the first and only command you need.

Run the whole converter at typical with a slow ramp, which prints the codes and DNL and writes the transfer curve
and DNL plot to `build/converter/` (the datasheet's plots in `doc/` come from `make datasheet` alone). It takes
about 13 minutes of one core on an idle machine:

    make converter

Pass the tests, which is what CI runs (the measurement and model tests, then `signoff run` on every configuration
in `signoff/` side by side, then the pending list):

    make check

One bench at one corner:

    make bench BENCH=offset CORNER=ss_cold

After a sign-off run, write the datasheet's plots and row table from its output folders, naming the run for the
plot titles:

    make datasheet RUN_NAME="sign-off run of commit 1234abc"

Five longer runs stay outside CI, and their results are kept in `doc/design_notes.rst`. `make crossings` runs the
shortest bench of each block at the corners of the ranges that the sign-off corners do not hold (about an hour and
a half of one core, 350 of its runs the offset bench's). `make wakeup-mc` runs the first wake at ss_cold over 20
mismatch samples, three codes, two phases of `en` and a 100 ps and a 10 ns `en` edge, 240 runs that set the count
behind `valid` (about 9 hours of one core). `make tolerance` runs every converter bench at tt and ss_cold at its
tolerance and ten times tighter, the whole ramp about ff_hot's supply, the first 30 ns of the ramp about every
corner's supply, and the agreement's windows 1, 8 and 15 at both tolerances (about 7 hours of one core, 1 hour 46
minutes at `-j 7` on commit 2e2a2e3). `make offset300` runs the offset bench over 300 mismatch samples at ff, 85
C, 1.08 V (about 50 minutes of one core), and `make enob` runs the whole converter on a coherent 90.625 MHz sine
at 1.08 V at three corners (about 18 minutes of one core).

## Sign-off

The project is signed off by `signoff`, a tool it needs but does not contain. `signoff run signoff/hulmux.toml`
runs every bench at the corners of the specification, with fixed-seed mismatch where a row asks for it, and holds
each figure to its limit. Its `model` bench simulates the ladder, preamp and comparator sensitivities at its
corner and runs 2000 draws of the behavioural model (`hulmux/model.py`), and its sequencer benches run the
Icarus testbench and judge the flow run of `make sequencer`. Its `agreement` bench runs the whole converter,
clocked at 200 MS/s at tt, on a staircase that steps 0.05 LSB at a time through twelve levels about each of the
15 transition levels that the model predicts, reaching 0.275 LSB either side. The model's own taps, offset,
preamp pole and encoding run on the same staircase. Each transistor level is read at the edge of its bracket
farther from the model's level, so the figure is never below the true difference and can be up to 0.05 LSB
above it, and a level outside its window fails the bench. Like every converter bench it runs at reltol 1e-4 with a 40 ps step cap,
where its levels read the same as at 1e-5, and it costs about 23 minutes of one core. Each planted fault under `tests/faults/` is applied to a
copy and must fail its row. `signoff run signoff/encoder.toml` checks the drawn encoder alone: DRC in the kit's
KLayout deck, LVS by Magic's extraction and Netgen, and its delay on a short encoder-alone bench simulated from
the KLayout-PEX extraction, which the kit's KLayout LVS matched against an M-card copy of the schematic. Every
converter bench simulates that same extraction. Only a last line of SIGNOFF PASS means the design is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`, which gives the reason for each open row. A row
that three recorded attempts showed out of reach keeps its records under `doc/attempts/`.

## CPU time

Each ngspice run uses one core. CI prints the table below after every run (`scripts/bench_times.py`), and the
whole run's processor time as the shell measures it for `make check`. On the sign-off run above that was
202.9 processor minutes and 30 minutes of wall time (1795 s), with both configurations side by side, against
about 250 and 45 that the project allows itself. The run had the 8 cores to itself. The table takes each tool's
wall time. The offset bench's four corners, ff_hot at 1.08 V among them, take 34.4 of those minutes. The ramp is
the critical path.

| Configuration | Bench | Runs | Longest run (min) | All runs (min, one core each) |
| --- | --- | --- | --- | --- |
| encoder | encoder_alone | 2 | 0.6 | 1.2 |
| encoder | drc/back | 1 | 0.2 | 0.2 |
| encoder | drc/extra | 1 | 0.2 | 0.2 |
| encoder | drc/front | 1 | 0.1 | 0.1 |
| encoder | build (fault encoder_wiring) | 1 | 0.0 | 0.0 |
| encoder | run (fault encoder_wiring) | 1 | 0.0 | 0.0 |
| encoder | run/cells/encoder/extract (fault encoder_wiring) | 1 | 0.0 | 0.0 |
| encoder | cells/encoder/extract | 1 | 0.0 | 0.0 |
| encoder | cells/encoder/given/netgen | 1 | 0.0 | 0.0 |
| encoder | cells/encoder/netgen | 1 | 0.0 | 0.0 |
| encoder | patch (fault encoder_wiring) | 1 | 0.0 | 0.0 |
| hulmux | ramp | 4 | 21.5 | 81.0 |
| hulmux | offset | 200 | 0.4 | 34.4 |
| hulmux | wakeup | 4 | 8.2 | 31.0 |
| hulmux | agreement | 1 | 16.0 | 16.0 |
| hulmux | power | 1 | 6.4 | 6.4 |
| hulmux | model | 2 | 3.0 | 5.5 |
| hulmux | register_timing | 4 | 1.5 | 5.5 |
| hulmux | model (fault long_segment) | 2 | 2.9 | 5.3 |
| hulmux | run (fault long_segment) | 1 | 2.9 | 2.9 |
| hulmux | powerdown_start (fault isolation_hold) | 12 | 0.3 | 2.9 |
| hulmux | powerdown_start | 12 | 0.3 | 2.8 |
| hulmux | powerdown | 4 | 0.7 | 2.8 |
| hulmux | encoder_delay | 2 | 1.4 | 2.7 |
| hulmux | powerdown (fault ladder_switch_polarity) | 4 | 0.7 | 2.7 |
| hulmux | latch_hold | 4 | 0.5 | 2.0 |
| hulmux | run (fault isolation_hold) | 1 | 1.5 | 1.5 |
| hulmux | run (fault ladder_switch_polarity) | 1 | 1.4 | 1.4 |
| hulmux | preamp_ac | 4 | 0.1 | 0.2 |
| hulmux | bias_loop | 4 | 0.0 | 0.1 |
| hulmux | sequencer_flow | 1 | 0.1 | 0.1 |
| hulmux | run (fault early_valid) | 1 | 0.0 | 0.0 |
| hulmux | cells/encoder/extract | 1 | 0.0 | 0.0 |
| hulmux | run/cells/encoder/extract (fault ladder_switch_polarity) | 1 | 0.0 | 0.0 |
| hulmux | run/cells/encoder/extract (fault isolation_hold) | 1 | 0.0 | 0.0 |
| hulmux | cells/encoder/netgen | 1 | 0.0 | 0.0 |
| hulmux | cells/encoder/given/netgen | 1 | 0.0 | 0.0 |
| hulmux | run/cells/encoder/netgen (fault isolation_hold) | 1 | 0.0 | 0.0 |
| hulmux | run/cells/encoder/given/netgen (fault ladder_switch_polarity) | 1 | 0.0 | 0.0 |
| hulmux | run/cells/encoder/given/netgen (fault isolation_hold) | 1 | 0.0 | 0.0 |
| hulmux | run/cells/encoder/netgen (fault ladder_switch_polarity) | 1 | 0.0 | 0.0 |
| hulmux | sequencer_bench | 1 | 0.0 | 0.0 |
| hulmux | sequencer_bench (fault early_valid) | 1 | 0.0 | 0.0 |
| hulmux | patch (fault ladder_switch_polarity) | 1 | 0.0 | 0.0 |
| hulmux | patch (fault long_segment) | 1 | 0.0 | 0.0 |
| hulmux | patch (fault isolation_hold) | 1 | 0.0 | 0.0 |
| hulmux | patch (fault early_valid) | 1 | 0.0 | 0.0 |
| all | every run | 296 | | 209.0 |
