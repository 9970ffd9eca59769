* Converter under test with its bench sources

.include benches/tolerance.sp

* supply and references through their source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 20
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 20

* 200 MHz clock, 100 ps 10-90 % edges, 50 % duty, first rise at 5 ns
vclock clock_source 0 pulse(0 {vdd} 4.9375n 125p 125p {0.5/fclk-125p} {1/fclk})
rclock clock_source clk 50

* output pins
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cvalid valid 0 20f

xdut vin vrefp vrefn clk en d3 d2 d1 d0 valid vdd 0 hulmux
