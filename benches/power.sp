Hulmux active power, full-scale sine

.include cells/hulmux.sp
.include benches/converter.sp

ven enable_source 0 {vdd}
ren enable_source en 100

* 90.625 MHz, 29 cycles in 64 samples
vinput input_source 0 sin({0.5*(vrefp + vrefn)} {0.5*(vrefp - vrefn)} 90.625meg)
rinput input_source vin 50

.save v(clk) v(vdd) i(vsupply) v(vrefp) i(vrefp_source) v(vrefn) i(vrefn_source)

* supply currents by block, from the feeds at the top
.save i(v.xdut.vfeed_rail) i(v.xdut.vfeed_preamps) i(v.xdut.vfeed_bias) i(v.xdut.vfeed_replica)
.save i(v.xdut.vfeed_clkgen) i(v.xdut.vfeed_sequencer)
.tran 100p 345n 0 {step_cap}
.control
run
let i_rail = i(v.xdut.vfeed_rail)
let i_preamps = i(v.xdut.vfeed_preamps)
let i_bias = i(v.xdut.vfeed_bias) + i(v.xdut.vfeed_replica)
let i_clkgen = i(v.xdut.vfeed_clkgen)
let i_sequencer = i(v.xdut.vfeed_sequencer)
wrdata power.dat v(clk) v(vdd) i(vsupply) v(vrefp) i(vrefp_source) v(vrefn) i(vrefn_source) i_rail i_preamps i_bias i_clkgen i_sequencer
.endc
.end
