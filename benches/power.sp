Hulmux active power, full-scale sine

.include cells/hulmux.sp
.include benches/converter.sp

ven enable_source 0 {vdd}
ren enable_source en 100

* 90.625 MHz, 29 cycles in 64 samples
vinput input_source 0 sin({0.5*(vrefp + vrefn)} {0.5*(vrefp - vrefn)} 90.625meg)
rinput input_source vin 50

.save v(clk) v(vdd) i(vsupply) v(vrefp) i(vrefp_source) v(vrefn) i(vrefn_source)
.control
* default reltol and a 100 ps step cap, with KLU
* A 1 ns cap between clock edges moves the power by 0.5 %, so the cap stays.
option reltol=1e-3 klu
tran 100p 345n
wrdata power.dat v(clk) v(vdd) i(vsupply) v(vrefp) i(vrefp_source) v(vrefn) i(vrefn_source)
.endc
.end
