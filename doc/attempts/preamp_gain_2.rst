Preamp gain, attempt 2 of 3
===========================

The second attempt asked whether current buys the gain-bandwidth that gain 6 at 600 MHz needs, 3.6 GHz,
against 2.5 GHz at ss_hot and 2.9 GHz at ff_hot. Scratch copies of the preamp were run through ``preamp_ac``
with ``signoff sim`` at ss_hot and ff_hot.

.. list-table::
   :header-rows: 1

   * - Copy
     - Gain, ss_hot and ff_hot
     - Bandwidth, ss_hot and ff_hot (MHz)
   * - 1.37 times the tail (42 um), 36 um pair, 29.3 um loads
     - 3.84, 3.57
     - 770, 970
   * - Same current, 52 um pair of ten fingers
     - 4.26, 3.96
     - 583, not recorded

The larger tail bought 17 % more gain-bandwidth, and the larger pair gave more gain but missed the bandwidth
row. Gain 6 at 600 MHz would take about 2.5 to 3 times the preamp current, 1.6 to 2.1 mW more, which breaks the
2.6 mW active power row. Neither copy was kept.
