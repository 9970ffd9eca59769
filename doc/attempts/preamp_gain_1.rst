Preamp gain, attempt 1 of 3
===========================

Row ``preamp_gain`` asks for a differential gain of 6 or more into the latch at taps 1 and 15 at every corner.
The first cut gave 3.6 to 5.1 (``preamp_ac``, all four corners).

The replica-bias loop holds the load voltage at ``tap13``, 0.294 V, at every corner, so the gain is gm/Id of
the input pair times that voltage. Gain 6 needs gm/Id of 20.4 or more. The pair reaches 14 to 17 at 25 to
30 uA a side and 85 C. Less current for more gm/Id costs bandwidth one for one, and the bandwidth row
(600 MHz) was already within 7 to 10 % at the slow corners.

The offset row, which the gain serves, was met (2.09 mV at tt, 1.08 V, 50 samples, ``offset`` bench), so the
design was kept and the row was left open with its figure.
