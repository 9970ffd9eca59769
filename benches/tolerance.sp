* Simulator settings of the converter benches

* trapezoidal integration at reltol 1e-4, with KLU
* At reltol 1e-3 both methods stopped now and then: gear on the first step after a clock breakpoint, about once in
* a hundred edges at ff_hot, and trapezoidal integration in 4 of 117 wake-up runs at ss_cold, in the latches'
* decisions, with clkl ringing from step to step (damped with xmu=0.3, 9 of 35). The runs behind this choice are
* in the design notes (Stops at clock edges).
.option method=trap reltol=1e-4 klu

* a 40 ps step cap, the latch's regeneration time constant at ff_hot (36 to 50 ps about its balance point)
* A latch that decides from near balance drifts for a few hundred picoseconds while the step grows, and the first
* step of its exit that passes twice that time constant meets a singular Jacobian, where Newton fails and the
* kit's models cannot retry from the last accepted point. Every converter deck's .tran takes this cap.
.param step_cap=40p
