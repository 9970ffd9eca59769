* Simulator settings of the converter benches

* trapezoidal integration at reltol 1e-3, with KLU
* Gear at 1e-3 stopped on the first step after a clock breakpoint, on about one edge in a hundred at ff_hot. The
* study behind this choice and its margin runs are in the design notes (Converter benches).
.option method=trap reltol=1e-3 klu
