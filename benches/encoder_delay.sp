Encoder delay testbench

.include cells/hulmux.sp

* supply with the macro's decoupling, enable and switched rail
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xdecap vdd 0 decap
venable enable 0 {vdd}
renable enable en 100
xrail en vdd vddsw 0 hulmux_rail

* clock through the real clock gate
vclock clocksource 0 pulse(0 {vdd} 2.8n 125p 125p {0.5/fclk - 125e-12} {1/fclk})
rclock clocksource clk 50
xclkgen clk en clkl clkr vdd 0 clkgen

* latch inputs: 0.29 V common mode, +-20 mV, changed 2 ns before each decision
vp1 sp1 0 pwl(0 0.28 11n 0.28 11.1n 0.30 16n 0.30 16.1n 0.28 21n 0.28 21.1n 0.30)
vn1 sn1 0 pwl(0 0.30 11n 0.30 11.1n 0.28 16n 0.28 16.1n 0.30 21n 0.30 21.1n 0.28)
xrp1 sp1 inp1 0 rppd w=0.5u l=19u
xrn1 sn1 inn1 0 rppd w=0.5u l=19u
vp2 sp2 0 pwl(0 0.28 11n 0.28 11.1n 0.30 16n 0.30 16.1n 0.28 21n 0.28 21.1n 0.30 66n 0.30 66.1n 0.28 71n 0.28 71.1n 0.30 76n 0.30 76.1n 0.28)
vn2 sn2 0 pwl(0 0.30 11n 0.30 11.1n 0.28 16n 0.28 16.1n 0.30 21n 0.30 21.1n 0.28 66n 0.28 66.1n 0.30 71n 0.30 71.1n 0.28 76n 0.28 76.1n 0.30)
xrp2 sp2 inp2 0 rppd w=0.5u l=19u
xrn2 sn2 inn2 0 rppd w=0.5u l=19u
vp3 sp3 0 pwl(0 0.28 11n 0.28 11.1n 0.30 16n 0.30 16.1n 0.28 21n 0.28 21.1n 0.30 66n 0.30 66.1n 0.28)
vn3 sn3 0 pwl(0 0.30 11n 0.30 11.1n 0.28 16n 0.28 16.1n 0.30 21n 0.30 21.1n 0.28 66n 0.28 66.1n 0.30)
xrp3 sp3 inp3 0 rppd w=0.5u l=19u
xrn3 sn3 inn3 0 rppd w=0.5u l=19u
vp4 sp4 0 pwl(0 0.28 11n 0.28 11.1n 0.30 16n 0.30 16.1n 0.28 21n 0.28 21.1n 0.30 36n 0.30 36.1n 0.28 41n 0.28 41.1n 0.30 46n 0.30 46.1n 0.28 51n 0.28 51.1n 0.30 66n 0.30 66.1n 0.28)
vn4 sn4 0 pwl(0 0.30 11n 0.30 11.1n 0.28 16n 0.28 16.1n 0.30 21n 0.30 21.1n 0.28 36n 0.28 36.1n 0.30 41n 0.30 41.1n 0.28 46n 0.28 46.1n 0.30 51n 0.30 51.1n 0.28 66n 0.28 66.1n 0.30)
xrp4 sp4 inp4 0 rppd w=0.5u l=19u
xrn4 sn4 inn4 0 rppd w=0.5u l=19u
vp5 sp5 0 pwl(0 0.28 11n 0.28 11.1n 0.30 16n 0.30 16.1n 0.28 21n 0.28 21.1n 0.30 36n 0.30 36.1n 0.28 51n 0.28 51.1n 0.30 66n 0.30 66.1n 0.28)
vn5 sn5 0 pwl(0 0.30 11n 0.30 11.1n 0.28 16n 0.28 16.1n 0.30 21n 0.30 21.1n 0.28 36n 0.28 36.1n 0.30 51n 0.30 51.1n 0.28 66n 0.28 66.1n 0.30)
xrp5 sp5 inp5 0 rppd w=0.5u l=19u
xrn5 sn5 inn5 0 rppd w=0.5u l=19u
vp6 sp6 0 pwl(0 0.28 11n 0.28 11.1n 0.30 16n 0.30 16.1n 0.28 21n 0.28 21.1n 0.30 36n 0.30 36.1n 0.28 51n 0.28 51.1n 0.30 66n 0.30 66.1n 0.28)
vn6 sn6 0 pwl(0 0.30 11n 0.30 11.1n 0.28 16n 0.28 16.1n 0.30 21n 0.30 21.1n 0.28 36n 0.28 36.1n 0.30 51n 0.30 51.1n 0.28 66n 0.28 66.1n 0.30)
xrp6 sp6 inp6 0 rppd w=0.5u l=19u
xrn6 sn6 inn6 0 rppd w=0.5u l=19u
vp7 sp7 0 pwl(0 0.28 11n 0.28 11.1n 0.30 16n 0.30 16.1n 0.28 21n 0.28 21.1n 0.30 36n 0.30 36.1n 0.28 51n 0.28 51.1n 0.30 66n 0.30 66.1n 0.28)
vn7 sn7 0 pwl(0 0.30 11n 0.30 11.1n 0.28 16n 0.28 16.1n 0.30 21n 0.30 21.1n 0.28 36n 0.28 36.1n 0.30 51n 0.30 51.1n 0.28 66n 0.28 66.1n 0.30)
xrp7 sp7 inp7 0 rppd w=0.5u l=19u
xrn7 sn7 inn7 0 rppd w=0.5u l=19u
vp8 sp8 0 pwl(0 0.28 11n 0.28 11.1n 0.30 16n 0.30 16.1n 0.28 26n 0.28 26.1n 0.30 31n 0.30 31.1n 0.28 51n 0.28 51.1n 0.30 66n 0.30 66.1n 0.28)
vn8 sn8 0 pwl(0 0.30 11n 0.30 11.1n 0.28 16n 0.28 16.1n 0.30 26n 0.30 26.1n 0.28 31n 0.28 31.1n 0.30 51n 0.30 51.1n 0.28 66n 0.28 66.1n 0.30)
xrp8 sp8 inp8 0 rppd w=0.5u l=19u
xrn8 sn8 inn8 0 rppd w=0.5u l=19u
vp9 sp9 0 pwl(0 0.28 11n 0.28 11.1n 0.30 16n 0.30 16.1n 0.28 51n 0.28 51.1n 0.30 66n 0.30 66.1n 0.28)
vn9 sn9 0 pwl(0 0.30 11n 0.30 11.1n 0.28 16n 0.28 16.1n 0.30 51n 0.30 51.1n 0.28 66n 0.28 66.1n 0.30)
xrp9 sp9 inp9 0 rppd w=0.5u l=19u
xrn9 sn9 inn9 0 rppd w=0.5u l=19u
vp10 sp10 0 pwl(0 0.28 11n 0.28 11.1n 0.30 16n 0.30 16.1n 0.28 51n 0.28 51.1n 0.30 66n 0.30 66.1n 0.28)
vn10 sn10 0 pwl(0 0.30 11n 0.30 11.1n 0.28 16n 0.28 16.1n 0.30 51n 0.30 51.1n 0.28 66n 0.28 66.1n 0.30)
xrp10 sp10 inp10 0 rppd w=0.5u l=19u
xrn10 sn10 inn10 0 rppd w=0.5u l=19u
vp11 sp11 0 pwl(0 0.28 11n 0.28 11.1n 0.30 16n 0.30 16.1n 0.28 51n 0.28 51.1n 0.30 66n 0.30 66.1n 0.28)
vn11 sn11 0 pwl(0 0.30 11n 0.30 11.1n 0.28 16n 0.28 16.1n 0.30 51n 0.30 51.1n 0.28 66n 0.28 66.1n 0.30)
xrp11 sp11 inp11 0 rppd w=0.5u l=19u
xrn11 sn11 inn11 0 rppd w=0.5u l=19u
vp12 sp12 0 pwl(0 0.28 11n 0.28 11.1n 0.30 16n 0.30 16.1n 0.28 56n 0.28 56.1n 0.30 61n 0.30 61.1n 0.28)
vn12 sn12 0 pwl(0 0.30 11n 0.30 11.1n 0.28 16n 0.28 16.1n 0.30 56n 0.30 56.1n 0.28 61n 0.28 61.1n 0.30)
xrp12 sp12 inp12 0 rppd w=0.5u l=19u
xrn12 sn12 inn12 0 rppd w=0.5u l=19u
vp13 sp13 0 pwl(0 0.28 11n 0.28 11.1n 0.30 16n 0.30 16.1n 0.28)
vn13 sn13 0 pwl(0 0.30 11n 0.30 11.1n 0.28 16n 0.28 16.1n 0.30)
xrp13 sp13 inp13 0 rppd w=0.5u l=19u
xrn13 sn13 inn13 0 rppd w=0.5u l=19u
vp14 sp14 0 pwl(0 0.28 11n 0.28 11.1n 0.30 16n 0.30 16.1n 0.28)
vn14 sn14 0 pwl(0 0.30 11n 0.30 11.1n 0.28 16n 0.28 16.1n 0.30)
xrp14 sp14 inp14 0 rppd w=0.5u l=19u
xrn14 sn14 inn14 0 rppd w=0.5u l=19u
vp15 sp15 0 pwl(0 0.28 11n 0.28 11.1n 0.30 16n 0.30 16.1n 0.28)
vn15 sn15 0 pwl(0 0.30 11n 0.30 11.1n 0.28 16n 0.28 16.1n 0.30)
xrp15 sp15 inp15 0 rppd w=0.5u l=19u
xrn15 sn15 inn15 0 rppd w=0.5u l=19u

* comparator latches
xlatch1 inp1 inn1 clkl t1 tb1 vddsw 0 latch
xlatch2 inp2 inn2 clkl t2 tb2 vddsw 0 latch
xlatch3 inp3 inn3 clkl t3 tb3 vddsw 0 latch
xlatch4 inp4 inn4 clkl t4 tb4 vddsw 0 latch
xlatch5 inp5 inn5 clkl t5 tb5 vddsw 0 latch
xlatch6 inp6 inn6 clkl t6 tb6 vddsw 0 latch
xlatch7 inp7 inn7 clkl t7 tb7 vddsw 0 latch
xlatch8 inp8 inn8 clkl t8 tb8 vddsw 0 latch
xlatch9 inp9 inn9 clkl t9 tb9 vddsw 0 latch
xlatch10 inp10 inn10 clkl t10 tb10 vddsw 0 latch
xlatch11 inp11 inn11 clkl t11 tb11 vddsw 0 latch
xlatch12 inp12 inn12 clkl t12 tb12 vddsw 0 latch
xlatch13 inp13 inn13 clkl t13 tb13 vddsw 0 latch
xlatch14 inp14 inn14 clkl t14 tb14 vddsw 0 latch
xlatch15 inp15 inn15 clkl t15 tb15 vddsw 0 latch

* encoder, register and isolation gates
xenc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb4 tb8 tb12 b3 b2 b1 b0 vddsw 0 encoder
xreg b3 b2 b1 b0 clkr q3 q2 q1 q0 vddsw 0 outreg
* routes from the encoder to the register, which sits beside the encoder's output row: about 15 um
* of 0.2 um Metal2 each, at 80 aF/um (kit extraction rules, worst-case area plus fringe)
cwb3 b3 0 1.2f
cwb2 b2 0 1.2f
cwb1 b1 0 1.2f
cwb0 b0 0 1.2f
xiso0 q0 en d0 vdd 0 hulmux_isolation
cpin0 d0 0 20f
xiso1 q1 en d1 vdd 0 hulmux_isolation
cpin1 d1 0 20f
xiso2 q2 en d2 vdd 0 hulmux_isolation
cpin2 d2 0 20f
xiso3 q3 en d3 vdd 0 hulmux_isolation
cpin3 d3 0 20f

.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(b3) v(b2) v(b1) v(b0) v(clkl) v(vddsw) v(vdd)

.control
tran 20p 83n

* write the waveforms for hulmux.post, and the rail apart from them
wrdata encoder_delay.dat v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(b3) v(b2) v(b1) v(b0) v(clkl)
wrdata encoder_rail.dat v(vddsw)

* rail droop below its value just before the first decision
meas tran vddsw_settled find v(vddsw) at=2.7n
meas tran vddsw_lowest min v(vddsw) from=2.7n to=83n
let droop = (vddsw_settled - vddsw_lowest) * 1000
echo "vddsw_droop_mv = $&droop"
meas tran vdd_settled find v(vdd) at=2.7n
meas tran vdd_lowest min v(vdd) from=2.7n to=83n
let vdd_droop = (vdd_settled - vdd_lowest) * 1000
echo "vdd_droop_mv = $&vdd_droop"
.endc
.end
