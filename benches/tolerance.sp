* Simulator settings of the converter benches

* damped trapezoidal integration at reltol 1e-3, with KLU
* Gear at 1e-3 stopped on the first step after a clock breakpoint, about once in a hundred edges at ff_hot, and
* plain trapezoidal integration (xmu=0.5) rang on clkl and stopped 4 of 117 wake-up runs at ss_cold. xmu=0.3
* damps that ringing. The study behind this choice and its margin runs are in the design notes (Stops at clock
* edges).
.option method=trap xmu=0.3 reltol=1e-3 klu
