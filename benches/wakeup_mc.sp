Hulmux first wake at a set code and enable phase

.include cells/hulmux.sp
.include benches/converter.sp

* enable edge of 125 ps, centred enable_ns after the rising clk edge at 5 ns
* 0.0625 ns puts it just after the edge, 2.25 ns late in the clock-high phase, where clkgen passes a short first pulse.
.param enable_ns=0.0625
ven enable_source 0 pwl(0 0 {5n + enable_ns*1n - 62.5p} 0 {5n + enable_ns*1n + 62.5p} {vdd})
ren enable_source en 100

* centre of the code
.param code=8
vinput input_source 0 {vrefn + (code + 0.5)*(vrefp - vrefn)/16}
rinput input_source vin 50

.save v(clk) v(en) v(input_source) v(d3) v(d2) v(d1) v(d0) v(valid)
.control
* stop once valid has risen on its 14th clock edge, 72.5 ns after en at the latest
* The 100 ps cap sets the step count, and a 250 ps cap stopped with a time step too small on vdd.
option reltol=1e-3 klu
tran 100p 82n
wrdata wakeup.dat v(clk) v(en) v(input_source) v(d3) v(d2) v(d1) v(d0) v(valid)
.endc
.end
