* Simulator settings of the converter benches

* trapezoidal integration at reltol 1e-4, with KLU
* At reltol 1e-3 both methods stopped now and then: gear on the first step after a clock breakpoint, about once in
* a hundred edges at ff_hot, and trapezoidal integration in 4 of 117 wake-up runs at ss_cold, in the latches'
* decisions, with clkl ringing from step to step (damped with xmu=0.3, 9 of 35). The runs behind this choice are
* in the design notes (Stops at clock edges).
.option method=trap reltol=1e-4 klu
