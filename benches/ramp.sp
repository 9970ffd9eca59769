Hulmux slow ramp through all codes

.include cells/hulmux.sp
.include benches/converter.sp

* enabled from the start
ven enable_source 0 {vdd}
ren enable_source en 100

* vrefn to vrefp in 1312.5 ns, 16.4 samples per code
* The operating point is solved with the converter enabled, so the ramp starts at once, and codes 0 and 15
* each get their full LSB of samples.
vinput input_source 0 pwl(0 {vrefn} 1312.5n {vrefp})
rinput input_source vin 50

.save v(clk) v(input_source) v(d3) v(d2) v(d1) v(d0)
.tran 100p 1316n 0 {step_cap}
.control
run
wrdata ramp.dat v(clk) v(input_source) v(d3) v(d2) v(d1) v(d0)
.endc
.end
