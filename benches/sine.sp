Hulmux coherent full-scale sine for ENOB

.include cells/hulmux.sp
.include benches/converter.sp

* enabled from the start
ven enable_source 0 {vdd}
ren enable_source en 100

* 90.625 MHz, 29 cycles in 64 samples at 200 MS/s
* The clock rises at 5 ns and every 5 ns after, so 347 ns holds 69 rising edges. With two periods of latency
* that reads 67 samples, and the last 64 (taken from 20 ns on) are the record, after three periods of warm-up.
vinput input_source 0 sin({0.5*(vrefp + vrefn)} {0.5*(vrefp - vrefn)} {29*fclk/64})
rinput input_source vin 50

.save v(clk) v(input_source) v(d3) v(d2) v(d1) v(d0)
.tran 100p 347n 0 {step_cap}
.control
run
wrdata sine.dat v(clk) v(input_source) v(d3) v(d2) v(d1) v(d0)
.endc
.end
