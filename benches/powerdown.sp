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
.control
* default reltol and a 100 ps step cap run the converter 2.7 times faster than 1e-4 and 20 ps
option reltol=1e-3 klu
tran 100p 100n
wrdata powerdown.dat v(clk) i(vsupply) i(vrefp_source) i(vrefn_source)
.endc
.end
