Hulmux wake-up, two wakes at two enable phases and two codes

.include cells/hulmux.sp
.include benches/converter.sp

* wake on a slow edge that crosses half vdd just after the rising clk edge at 10 ns, sleep at 262.25 ns, wake
* again at 282.25 ns on a sharp edge
* The first edge takes 10 ns from 10 to 90 %, the slowest for which the count behind valid holds. The second
* enable comes late in the clock-high phase, where clkgen passes a short first pulse.
ven enable_source 0 pwl(0 0 3.8125n 0 16.3125n {vdd} 262.1875n {vdd} 262.3125n 0 282.1875n 0 282.3125n {vdd})
ren enable_source en 100

* centre of code 8, then of code 10 from the middle of the power-down
* A code held from the first frame then reads as wrong in the second.
vinput input_source 0 pwl(0 {vrefn + 8.5*(vrefp - vrefn)/16} 270n {vrefn + 8.5*(vrefp - vrefn)/16} 272n {vrefn + 10.5*(vrefp - vrefn)/16})
rinput input_source vin 50

.save v(clk) v(en) v(input_source) v(d3) v(d2) v(d1) v(d0) v(valid)
.save v(vrefn) i(vsupply) i(vrefp_source) i(vrefn_source) v(xdut.vddsw) v(xdut.t8)
.tran 100p 532.25n 0 {step_cap}
.control
run
wrdata wakeup.dat v(clk) v(en) v(input_source) v(d3) v(d2) v(d1) v(d0) v(valid)
wrdata wakeup_loads.dat v(vrefn) i(vsupply) i(vrefp_source) i(vrefn_source)
wrdata wakeup_state.dat v(xdut.vddsw) v(xdut.t8)
.endc
.end
