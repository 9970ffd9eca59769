Hulmux first wake at a set code, enable phase and enable edge

.include cells/hulmux.sp
.include benches/converter.sp

* enable edge centred enable_ns after the rising clk edge at 20 ns, with enable_rise from 10 to 90 %
* 0.0625 ns puts it just after the edge, 2.25 ns late in the clock-high phase, where clkgen passes a short first
* pulse. The edge comes at the fourth clock period, so that a 10 ns edge starts after the bench's own start.
.param enable_ns=0.0625
.param enable_rise=100p
ven enable_source 0 pwl(0 0 {20n + enable_ns*1n - 0.625*enable_rise} 0 {20n + enable_ns*1n + 0.625*enable_rise} {vdd})
ren enable_source en 100

* centre of the code
.param code=8
vinput input_source 0 {vrefn + (code + 0.5)*(vrefp - vrefn)/16}
rinput input_source vin 50

.save v(clk) v(en) v(input_source) v(d3) v(d2) v(d1) v(d0) v(valid)
.tran 100p 112n 0 {step_cap}
.control
* run to three reads past the latest valid, so that a latch that reads right by chance is not taken as woken
run
wrdata wakeup.dat v(clk) v(en) v(input_source) v(d3) v(d2) v(d1) v(d0) v(valid)
.endc
.end
