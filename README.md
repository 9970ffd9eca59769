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
          | backward SSE |          +---+----+
          +--------------+              | isolation (en)
                                        +--------------> d3..d0
```

The latches, encoder and register run from a switched rail behind a PMOS header, and the ladder, bias, preamps
and clock gate stay on `vdd`. A conversion starts on the rising edge of `clk`, when all 15 latches decide. Each
latch's NOR SR stage holds its decision until the next one, so the register takes the code on the following
rising edge, a full period later, and a late decision of a few microvolts still reaches it settled. `d3 ... d0`
change 0.45 ns (ff_hot) to 1.03 ns (ss_cold) after that edge, and your receiver takes them on the rising edge
after it. The latency is therefore two periods, 10 ns at 200 MHz, from the sampling edge to the edge that reads
the code.

When `en` is low, the header is off and `vddsw` is discharged, the ladder switch is open, every preamp and the
bias loop are off with their outputs pulled to `vss`, both internal clocks are held low, and the isolation gates
hold `d3 ... d0` low. Every node then rests at a rail, so each wake starts from the same state.

## Results

Every figure below comes from one whole sign-off run, `.ci/run` on a clean clone of commit f34f9e1 (`make
check`: `signoff run` on `signoff/hulmux.toml` and `signoff/encoder.toml`). The encoder is drawn, and every bench
simulates its extraction. Every other block is simulated from its schematic with estimated wire loads. Corners
are tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, slow passives) and ff_hot (1.32 V, 85 C, fast
passives). The offset rows are taken at 1.08 V at each of their corners.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- | --- |
| Missing codes, slow ramp | 0 | 0 | 0 | 0 | 0 |
| Falling steps on a rising ramp | 0 | 0 | 0 | 0 | 0 |
| Largest \|DNL\| (LSB) | 0.5 | 0.050 | 0.050 | 0.050 | 0.045 |
| Encoder delay, 0000 to 1111 and back, in the converter bench (ps) | 600 | | 452 | 441 | |
| Encoder delay, encoder alone (ps) | 600 | | 411 | 402 | |
| Encoder skew, every step, in the converter bench (ps), stretch | 100 | | 224 | 199 | |
| Switched-rail droop in the encoder bench (mV), block target | 54 | | 32.1 | 37.5 | |
| Offset sigma, tap 1, 50 samples at 1.08 V (mV) | 2.5 | 1.42 | 1.23 | 1.44 | |
| Offset sigma, tap 15, 50 samples at 1.08 V (mV), block target | 2.5 | 1.81 | 1.53 | 1.88 | |
| Repeat of the offset search on one sample (uV), block target | 50 | 16 | 16 | 16 | |
| Power-down current (uA), sequencer not included | 2 | 0.0097 | 0.0002 | 0.032 | 0.62 |
| `vddsw` asleep, inputs at 0, 0.05 and 0.35 V (mV), block target | 5 | 0.0004 | 0.00001 | 0.0017 | 0.024 |
| Enable to first correct code, worse of two wakes (ns) | 200 | 20.5 | 36.0 | 25.9 | 15.4 |
| Bias loop phase margin (deg) | 60 min | 73.6 | 77.9 | 79.0 | 70.3 |
| Active power, 200 MS/s, full-scale 90.6 MHz sine (mW) | 2.6 | 1.56 | | | |
| Preamp gain, worse of taps 1 and 15, block target | 6 min | 4.23 | 5.05 | 3.91 | 3.63 |
| Preamp bandwidth into its latch (MHz), block target | 600 min | 719 | 653 | 642 | 802 |
| Input-pair drain margin (mV), block target | 50 min | 169 | 239 | 148 | 93 |
| Latch output changes while `clk` is low | 0 | 0 | 0 | 0 | 0 |
| Far-wrong codes with a control tap's latch at 1 and 20 uV, block target | 0 | 0 | 0 | 0 | 0 |
| Register hold margin of the next decision (ps) | | 851 | 1399 | 1371 | 600 |
| Sampling edge to `d3 ... d0` settled (ns) | | 5.64 | 6.03 | 6.02 | 5.45 |

The DNL figures are at the resolution of the ramp, 16.4 samples a code. `make offset300` gave an offset sigma of
1.71 mV on tap 1 and 1.79 mV on tap 15 over 300 samples at ss_hot, where the 50 samples above give 1.44 and
1.88 mV. The preamp gain misses its block target at every corner, and the encoder skew misses its stretch target
at both slow corners. Both are on the pending list with their causes. The model, the wake-up sequencer and its
`valid` flag are not built yet, so their rows are not measured, and the power-down figure leaves out the
sequencer's leakage for the same reason. The crossings of the ranges and the 300-sample run are tabulated in
`doc/design_notes.rst`.

![Transfer curve](doc/transfer_tt.png)

The transfer curve is the tt ramp of that sign-off run, and `make converter` writes the same plot. Its first
transition sits at 74.6 mV rather than 68.75 mV, because the bench's 20 ohm reference sources and the ladder
switch drop about 6 mV at the bottom of the ladder. This moves every tap alike and gives no DNL.

The encoder layout is drawn by `layout/encoder.py` (124.3 by 38.2 um, 108 devices, 247 fF of extracted wiring),
and `doc/encoder_layout.png` is written from it by `layout/picture.py` (`make doc/encoder_layout.png`).

![Encoder layout](doc/encoder_layout.png)

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| `vin` | input | Analog input, 0.05 to 0.35 V |
| `vrefp`, `vrefn` | input | References, 0.35 V and 0.05 V |
| `clk` | input | Conversion clock, 200 MHz |
| `en` | input | Enable, high to convert and low to power down |
| `d3 ... d0` | output | Output code, `d3` the MSB, held low while `en` is low |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

The wake-up sequencer and its `valid` output are not built yet.

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, KLayout, Magic and Netgen, Python 3 with NumPy,
pytest and matplotlib, and the `signoff` command. Draw the encoder, which writes `build/gds/encoder.gds` (the
benches of `signoff/hulmux.toml` simulate its extraction):

    make layout

Run the whole converter at typical with a slow ramp, which prints the codes and DNL and writes the transfer curve
to `doc/transfer_tt.png`. It takes about 10 minutes of one core:

    make converter

Pass the tests, which is what CI runs (the measurement tests, then `signoff run` on every configuration in
`signoff/` side by side, then the pending list):

    make check

One bench at one corner:

    make bench BENCH=offset CORNER=ss_cold

Two longer runs stay outside CI, and their results are kept in `doc/design_notes.rst`. `make crossings` runs the
shortest bench of each block at the corners of the ranges that the sign-off corners do not hold (about an hour
of one core), and `make offset300` runs the offset bench over 300 mismatch samples at ss_hot (about an hour of
one core).

## Sign-off

The project is signed off by `signoff`, a tool it needs but does not contain. `signoff run signoff/hulmux.toml`
runs every bench at the corners of the specification, with fixed-seed mismatch where a row asks for it, and holds
each figure to its limit. `signoff run signoff/encoder.toml` checks the drawn encoder alone: DRC in the kit's
KLayout deck, LVS by Magic's extraction and Netgen, and its delay on a short encoder-alone bench simulated from
the extraction. Only a last line of SIGNOFF PASS means the design is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`, which gives the reason for each open row and
names every part not built yet.

## CPU time

Each ngspice run uses one core. The times are from the sign-off run above on this project's 8-core machine. CI
prints the same table after every run (`scripts/bench_times.py`), and the whole run's processor time as the shell
measures it for `make check`. That run took 106.6 processor minutes and 14.6 minutes of wall time, with both
configurations side by side. Two other clean-clone runs of the same netlists took 97.5 and 123.0 processor
minutes (the last on commit 8c6e8f1, 17.0 minutes of wall time), so these times vary by about a quarter from run
to run. At the largest, a 2-core machine would need about an hour.

| Configuration | Bench | Runs | Longest run (min) | All runs (min, one core each) |
| --- | --- | --- | --- | --- |
| hulmux | ramp | 4 | 9.6 | 36.0 |
| hulmux | offset | 150 | 0.4 | 29.7 |
| hulmux | wakeup | 4 | 4.7 | 18.1 |
| hulmux | register_timing | 4 | 1.9 | 6.9 |
| hulmux | encoder_delay | 2 | 2.2 | 4.2 |
| hulmux | power | 1 | 3.9 | 3.9 |
| hulmux | latch_hold | 4 | 0.7 | 2.4 |
| hulmux | powerdown_start | 12 | 0.2 | 2.4 |
| hulmux | powerdown | 4 | 0.4 | 1.4 |
| hulmux | fault ladder_switch_polarity (powerdown) | 4 | 0.4 | 1.7 |
| hulmux | preamp_ac and bias_loop | 8 | 0.0 | 0.3 |
| encoder | encoder_alone | 2 | 0.8 | 1.5 |
| encoder | DRC, extraction, LVS and fault encoder_wiring | 9 | 0.2 | 0.6 |
