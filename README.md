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

Every figure below comes from the whole sign-off run, `signoff run signoff/hulmux.toml` (`make signoff`), on
the schematic netlists with estimated wire loads. No block is drawn yet, so no figure is from an extracted layout.
Corners are tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, slow passives) and ff_hot (1.32 V, 85 C,
fast passives). The offset rows are taken at 1.08 V at each of their corners.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- | --- |
| Missing codes, slow ramp | 0 | 0 | 0 | 0 | 0 |
| Falling steps on a rising ramp | 0 | 0 | 0 | 0 | 0 |
| Largest \|DNL\| (LSB) | 0.5 | 0.054 | 0.050 | 0.050 | 0.045 |
| Encoder delay, 0000 to 1111 and back (ps) | 600 | | 441 | 428 | |
| Encoder skew, every step (ps), stretch | 100 | | 240 | 219 | |
| Switched-rail droop in the encoder bench (mV), block target | 54 | | 30.7 | 35.8 | |
| Offset sigma, preamp plus latch, 50 samples at 1.08 V (mV) | 2.5 | 2.09 | 1.63 | 2.13 | |
| Power-down current (uA), sequencer not included | 2 | 0.0074 | 0.0004 | 0.0066 | 0.37 |
| Enable to first correct code, worse of two wakes (ns) | 200 | 13.1 | 28.5 | 13.5 | 12.9 |
| Bias loop phase margin (deg) | 60 min | 73.7 | 78.0 | 79.0 | 70.3 |
| Active power, 200 MS/s, full-scale 90.6 MHz sine (mW) | 2.6 | 1.56 | | | |
| Preamp gain, worse of taps 1 and 15, block target | 6 min | 4.23 | 5.05 | 3.91 | 3.63 |
| Preamp bandwidth into its latch (MHz), block target | 600 min | 725 | 658 | 647 | 808 |
| Input-pair drain margin (mV), block target | 50 min | 169 | 239 | 148 | 93 |
| Latch output changes while `clk` is low | 0 | 0 | 0 | 0 | 0 |

The DNL figures are at the resolution of the ramp, 16.4 samples a code. The preamp gain misses its block target
at every corner, and the encoder skew misses its stretch target at both slow corners. Both are on the pending list
with their causes. The model, the wake-up sequencer and its `valid` flag, and the encoder layout are not built
yet, so their rows are not measured. The power-down figure leaves out the sequencer's leakage for the same reason.

![Transfer curve](doc/transfer_tt.png)

The transfer curve is written by `make converter`, which runs the ramp bench at tt and gave the same 15
transition levels as the sign-off run. Its first transition sits at 73.7 mV rather than
68.75 mV, because the bench's 20 ohm reference sources and the ladder switch drop about 6 mV at the bottom of the
ladder. This moves every tap alike and gives no DNL.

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
to `doc/transfer_tt.png`. It takes about 9 minutes of one core:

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

Each ngspice run uses one core. Times are from the sign-off run above on this project's 8-core machine, and CI
prints the same table after every run (`scripts/bench_times.py`). The whole run took 24.4 minutes of wall time.

| Bench | Runs | Longest run (min) | All runs (min, one core each) |
| --- | --- | --- | --- |
| ramp | 4 | 21.8 | 76.1 |
| offset | 150 | 0.5 | 61.1 |
| wakeup | 4 | 5.4 | 20.7 |
| encoder_delay | 2 | 7.6 | 14.9 |
| power | 1 | 4.7 | 4.7 |
| latch_hold | 4 | 1.0 | 3.5 |
| powerdown | 4 | 1.2 | 3.1 |
| preamp_ac | 4 | 0.1 | 0.2 |
| bias_loop | 4 | 0.0 | 0.1 |

The planted fault reruns `powerdown` at every corner on a patched copy, which adds about 3 minutes of one core.
