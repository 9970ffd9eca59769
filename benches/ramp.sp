Hulmux slow ramp through all codes

.include cells/hulmux.sp
.include benches/converter.sp

* enabled from the start
ven enable_source 0 {vdd}
ren enable_source en 100

* 40 to 360 mV in 1.4 us, 16.4 samples per code, after 20 ns of settling
vinput input_source 0 pwl(0 0.04 20n 0.04 1420n 0.36 1460n 0.36)
rinput input_source vin 50

.save v(clk) v(input_source) v(d3) v(d2) v(d1) v(d0)
.control
* default reltol and a 100 ps step cap run the converter 2.7 times faster than 1e-4 and 20 ps
option reltol=1e-3
tran 100p 1440n
wrdata ramp.dat v(clk) v(input_source) v(d3) v(d2) v(d1) v(d0)
.endc
.end
