Preamp gain, attempt 3 of 3
===========================

The third attempt searched the pair's shape, the load voltage and the load capacitance together. Every
candidate is a scratch copy of the preamp and latch run through ``preamp_ac`` at all four corners with
``signoff sim`` (folders ``build/sim-pa-N`` of a worktree, not kept).

Analysis
--------

Gain is (gm/Id) times the load voltage, over (1 + gds/Id times that voltage). The tap-1 drain margin at ff_hot
falls about 15.5 mV for each tap that the loop reference moves up, so the load can rise to about 0.36 V before
the 50 mV drain margin row binds. Gain 6 there needs an effective gm/Id of 17.1. At the pair's gate area of
7.8 um2, which the offset row sets, the pair gives:

.. list-table::
   :header-rows: 1

   * - L (um)
     - gm/Id
     - gds/Id
     - Effective gm/Id
     - Output capacitance a side at ss_hot (fF)
     - ff_hot drain margin (mV)
   * - 0.4
     - 11.7
     - 0.32
     - 10.4
     - 20.5
     -
   * - 0.3
     - 14.0
     - 0.44
     - 12.1
     - 24.1
     - 93
   * - 0.2
     - 17.2
     - 0.72
     - 13.6
     - 31.5
     - 69
   * - 0.13
     - 19.7
     - 1.63
     - 12.3
     - 43.3
     - 21

The effective gm/Id peaks near 13.6, which caps the gain near 4.4 to 4.8 at any load voltage the drain margin
allows. About 9.6 fF a side is fixed (latch input 4.5 fF, load resistor 3 fF, wiring), and the pair adds
0.56 fF per um of width.

Candidates
----------

Gain and bandwidth are given at tt, ss_cold, ss_hot and ff_hot. "Small load" is the latch input pair at 2 um and
loads 0.5 um wide.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Gain
     - Bandwidth (MHz)
     - Drain margin (mV)
   * - Design (26 by 0.3 um pair, 8 fingers)
     - 4.23, 5.05, 3.91, 3.63
     - 719, 653, 642, 802
     - 169, 239, 148, 93
   * - Loop reference on ``tap14``
     - 4.34, 5.22, 4.02, 3.69
     - 719, 654, 642, 802
     - 153, 221, 132, 77
   * - Loop reference on ``tap15``
     - 4.43, 5.34, 4.11, 3.73
     - 720, 655, 642, 802
     - 136, 204, 115, 62
   * - Pair 39 by 0.2 um
     - 4.93, 6.04, 4.53, 4.14
     - 569, 523, 503, 628
     - 154, 236, 134, 69
   * - Pair 60 by 0.13 um
     - 4.80, 5.95, 4.53, 3.89
     - 495, 465, 426, 541
     - 130, 242, 124, 21
   * - Pair 19.5 by 0.4 um
     - 3.60, 4.22, 3.32, 3.11
     - 875, 780, 785, 996
     - 179, 244, 160, 108
   * - Small load
     - 4.23, 5.04, 3.91, 3.62
     - 923, 829, 823, 1043
     - as the design
   * - Small load, pair 39 by 0.2 um
     - 4.92, 6.03, 4.53, 4.13
     - 678, 621, 599, 752
     - 155, 236, 134, 69
   * - Small load, pair 39 by 0.2 um, reference on ``tap14``
     - 5.04, 6.17, 4.65, 4.19
     - 680, 623, 600, 754
     - 138, 219, 118, 54
   * - Small load, pair 32 by 0.25 um
     - 4.61, 5.58, 4.25, 3.92
     - 779, 707, 692, 870
     - 162, 236, 140, 83
   * - Pair 36 by 0.22 um, 12 fingers, latch pair 2.5 um, loads 0.5 by 20 um (best)
     - 4.79, 5.84, 4.41, 4.05
     - 715, 653, 634, 795
     - 158, 236, 137, 75

The best candidate raised the worst gain from 3.63 to 4.05 (11.6 %) and kept the bandwidth, drain margin, bias
phase margin (74.2, 78.4, 79.4, 70.9 deg) and register timing. Its offset at 1.08 V over 50 samples was 1.51 and
2.02 mV at ss_hot (taps 1 and 15, against 1.44 and 1.88 for the design) and 1.29 and 1.63 mV at ss_cold. The
narrow loads match worse (tap 15 went from 1.91 to 2.08 mV on the same 50 draws), and the smaller latch pair
refers more offset. A 2 um latch pair gave more bandwidth but slowed the 1 uV decision at ss_cold from 2427 to
2658 ps, past the offset bench's 2.3 ns read, and one sample's repeat search read 46.8 uV against 50.

The gain serves the offset, and the best candidate made the offset worse, so it was not taken into the design.
With the ceiling above, gain 6 is out of reach within the offset, bandwidth, drain margin and active power rows.
The row stays open with its best figure, 3.63 at ff_hot on the design.
