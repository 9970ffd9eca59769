Hulmux power-down current with the clock running

.include cells/hulmux.sp
.include benches/converter.sp

* disabled throughout
ven enable_source 0 0
ren enable_source en 100

* input at mid-scale
vinput input_source 0 {0.5*(vrefp + vrefn)}
rinput input_source vin 50

.save v(clk) i(vsupply) i(vrefp_source) i(vrefn_source)
.tran 100p 100n 0 {step_cap}
.control
run
wrdata powerdown.dat v(clk) i(vsupply) i(vrefp_source) i(vrefn_source)
.endc
.end
