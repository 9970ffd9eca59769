Hulmux wake-up at mid-code, two wakes

.include cells/hulmux.sp
.include benches/converter.sp

* wake at 10 ns, sleep at 260 ns, wake again at 280 ns
ven enable_source 0 pwl(0 0 10n 0 10.125n {vdd} 260n {vdd} 260.125n 0 280n 0 280.125n {vdd})
ren enable_source en 100

* centre of code 8
vinput input_source 0 {vrefn + 8.5*(vrefp - vrefn)/16}
rinput input_source vin 50

.save v(clk) v(en) v(input_source) v(d3) v(d2) v(d1) v(d0) v(valid)
.control
* default reltol and a 100 ps step cap run the converter 2.7 times faster than 1e-4 and 20 ps
option reltol=1e-3 klu
tran 100p 530n
wrdata wakeup.dat v(clk) v(en) v(input_source) v(d3) v(d2) v(d1) v(d0) v(valid)
.endc
.end
