Register timing with metastable control taps

.include cells/hulmux.sp
.include benches/tolerance.sp

* supply with the macro's decoupling, enable and switched rail
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xdecap vdd 0 decap
venable enable 0 {vdd}
renable enable en 100
xrail en vdd vddsw 0 hulmux_rail

* clock through the real clock gate, decision n at 2.86 ns + n/fclk
vclock clocksource 0 pulse(0 {vdd} 2.8n 125p 125p {0.5/fclk - 125e-12} {1/fclk})
rclock clocksource clk 50
xclkgen clk en clkl clkr vdd 0 clkgen

* latch inputs from 0.29 V through 10 kohm of rppd, as the preamp drives them
* Each input moves 2 ns before its decision. For each control tap c of t2, t4, t8 and t12, and for 1 uV and
* then 20 uV, four decisions: code 0, tap c at +level with the taps below it at +20 mV, code 15, tap c at -level.
* At ss_cold 1 uV resolves about 2.4 ns after clkl and 20 uV about 2 ns after, so a register that sampled half a
* period after the decision would catch the encoder mid-step.
* The far codes on either side of each slow decision make a hold race show as a wrong code too.
.param cm=0.29
.param t0=0.8n
.param tr=100p
vcm cm 0 {cm}
vp1 sp1 0 pwl(0 {cm-20m} {t0+1/fclk} {cm-20m} {t0+1/fclk+tr} {cm+20m}
+ {t0+4/fclk} {cm+20m} {t0+4/fclk+tr} {cm-20m} {t0+5/fclk} {cm-20m} {t0+5/fclk+tr} {cm+20m}
+ {t0+8/fclk} {cm+20m} {t0+8/fclk+tr} {cm-20m} {t0+9/fclk} {cm-20m} {t0+9/fclk+tr} {cm+20m}
+ {t0+12/fclk} {cm+20m} {t0+12/fclk+tr} {cm-20m} {t0+13/fclk} {cm-20m} {t0+13/fclk+tr} {cm+20m}
+ {t0+16/fclk} {cm+20m} {t0+16/fclk+tr} {cm-20m} {t0+17/fclk} {cm-20m} {t0+17/fclk+tr} {cm+20m}
+ {t0+20/fclk} {cm+20m} {t0+20/fclk+tr} {cm-20m} {t0+21/fclk} {cm-20m} {t0+21/fclk+tr} {cm+20m}
+ {t0+24/fclk} {cm+20m} {t0+24/fclk+tr} {cm-20m} {t0+25/fclk} {cm-20m} {t0+25/fclk+tr} {cm+20m}
+ {t0+28/fclk} {cm+20m} {t0+28/fclk+tr} {cm-20m} {t0+29/fclk} {cm-20m} {t0+29/fclk+tr} {cm+20m})
xrp1 sp1 inp1 0 rppd w=0.5u l=19u
xrn1 cm inn1 0 rppd w=0.5u l=19u
vp2 sp2 0 pwl(0 {cm-20m} {t0+1/fclk} {cm-20m} {t0+1/fclk+tr} {cm+1u}
+ {t0+2/fclk} {cm+1u} {t0+2/fclk+tr} {cm+20m} {t0+3/fclk} {cm+20m} {t0+3/fclk+tr} {cm-1u}
+ {t0+4/fclk} {cm-1u} {t0+4/fclk+tr} {cm-20m} {t0+5/fclk} {cm-20m} {t0+5/fclk+tr} {cm+20u}
+ {t0+6/fclk} {cm+20u} {t0+6/fclk+tr} {cm+20m} {t0+7/fclk} {cm+20m} {t0+7/fclk+tr} {cm-20u}
+ {t0+8/fclk} {cm-20u} {t0+8/fclk+tr} {cm-20m} {t0+9/fclk} {cm-20m} {t0+9/fclk+tr} {cm+20m}
+ {t0+12/fclk} {cm+20m} {t0+12/fclk+tr} {cm-20m} {t0+13/fclk} {cm-20m} {t0+13/fclk+tr} {cm+20m}
+ {t0+16/fclk} {cm+20m} {t0+16/fclk+tr} {cm-20m} {t0+17/fclk} {cm-20m} {t0+17/fclk+tr} {cm+20m}
+ {t0+20/fclk} {cm+20m} {t0+20/fclk+tr} {cm-20m} {t0+21/fclk} {cm-20m} {t0+21/fclk+tr} {cm+20m}
+ {t0+24/fclk} {cm+20m} {t0+24/fclk+tr} {cm-20m} {t0+25/fclk} {cm-20m} {t0+25/fclk+tr} {cm+20m}
+ {t0+28/fclk} {cm+20m} {t0+28/fclk+tr} {cm-20m} {t0+29/fclk} {cm-20m} {t0+29/fclk+tr} {cm+20m})
xrp2 sp2 inp2 0 rppd w=0.5u l=19u
xrn2 cm inn2 0 rppd w=0.5u l=19u
vp3 sp3 0 pwl(0 {cm-20m} {t0+2/fclk} {cm-20m} {t0+2/fclk+tr} {cm+20m}
+ {t0+3/fclk} {cm+20m} {t0+3/fclk+tr} {cm-20m} {t0+6/fclk} {cm-20m} {t0+6/fclk+tr} {cm+20m}
+ {t0+7/fclk} {cm+20m} {t0+7/fclk+tr} {cm-20m} {t0+9/fclk} {cm-20m} {t0+9/fclk+tr} {cm+20m}
+ {t0+12/fclk} {cm+20m} {t0+12/fclk+tr} {cm-20m} {t0+13/fclk} {cm-20m} {t0+13/fclk+tr} {cm+20m}
+ {t0+16/fclk} {cm+20m} {t0+16/fclk+tr} {cm-20m} {t0+17/fclk} {cm-20m} {t0+17/fclk+tr} {cm+20m}
+ {t0+20/fclk} {cm+20m} {t0+20/fclk+tr} {cm-20m} {t0+21/fclk} {cm-20m} {t0+21/fclk+tr} {cm+20m}
+ {t0+24/fclk} {cm+20m} {t0+24/fclk+tr} {cm-20m} {t0+25/fclk} {cm-20m} {t0+25/fclk+tr} {cm+20m}
+ {t0+28/fclk} {cm+20m} {t0+28/fclk+tr} {cm-20m} {t0+29/fclk} {cm-20m} {t0+29/fclk+tr} {cm+20m})
xrp3 sp3 inp3 0 rppd w=0.5u l=19u
xrn3 cm inn3 0 rppd w=0.5u l=19u
vp4 sp4 0 pwl(0 {cm-20m} {t0+2/fclk} {cm-20m} {t0+2/fclk+tr} {cm+20m}
+ {t0+3/fclk} {cm+20m} {t0+3/fclk+tr} {cm-20m} {t0+6/fclk} {cm-20m} {t0+6/fclk+tr} {cm+20m}
+ {t0+7/fclk} {cm+20m} {t0+7/fclk+tr} {cm-20m} {t0+9/fclk} {cm-20m} {t0+9/fclk+tr} {cm+1u}
+ {t0+10/fclk} {cm+1u} {t0+10/fclk+tr} {cm+20m} {t0+11/fclk} {cm+20m} {t0+11/fclk+tr} {cm-1u}
+ {t0+12/fclk} {cm-1u} {t0+12/fclk+tr} {cm-20m} {t0+13/fclk} {cm-20m} {t0+13/fclk+tr} {cm+20u}
+ {t0+14/fclk} {cm+20u} {t0+14/fclk+tr} {cm+20m} {t0+15/fclk} {cm+20m} {t0+15/fclk+tr} {cm-20u}
+ {t0+16/fclk} {cm-20u} {t0+16/fclk+tr} {cm-20m} {t0+17/fclk} {cm-20m} {t0+17/fclk+tr} {cm+20m}
+ {t0+20/fclk} {cm+20m} {t0+20/fclk+tr} {cm-20m} {t0+21/fclk} {cm-20m} {t0+21/fclk+tr} {cm+20m}
+ {t0+24/fclk} {cm+20m} {t0+24/fclk+tr} {cm-20m} {t0+25/fclk} {cm-20m} {t0+25/fclk+tr} {cm+20m}
+ {t0+28/fclk} {cm+20m} {t0+28/fclk+tr} {cm-20m} {t0+29/fclk} {cm-20m} {t0+29/fclk+tr} {cm+20m})
xrp4 sp4 inp4 0 rppd w=0.5u l=19u
xrn4 cm inn4 0 rppd w=0.5u l=19u
vp5 sp5 0 pwl(0 {cm-20m} {t0+2/fclk} {cm-20m} {t0+2/fclk+tr} {cm+20m}
+ {t0+3/fclk} {cm+20m} {t0+3/fclk+tr} {cm-20m} {t0+6/fclk} {cm-20m} {t0+6/fclk+tr} {cm+20m}
+ {t0+7/fclk} {cm+20m} {t0+7/fclk+tr} {cm-20m} {t0+10/fclk} {cm-20m} {t0+10/fclk+tr} {cm+20m}
+ {t0+11/fclk} {cm+20m} {t0+11/fclk+tr} {cm-20m} {t0+14/fclk} {cm-20m} {t0+14/fclk+tr} {cm+20m}
+ {t0+15/fclk} {cm+20m} {t0+15/fclk+tr} {cm-20m} {t0+17/fclk} {cm-20m} {t0+17/fclk+tr} {cm+20m}
+ {t0+20/fclk} {cm+20m} {t0+20/fclk+tr} {cm-20m} {t0+21/fclk} {cm-20m} {t0+21/fclk+tr} {cm+20m}
+ {t0+24/fclk} {cm+20m} {t0+24/fclk+tr} {cm-20m} {t0+25/fclk} {cm-20m} {t0+25/fclk+tr} {cm+20m}
+ {t0+28/fclk} {cm+20m} {t0+28/fclk+tr} {cm-20m} {t0+29/fclk} {cm-20m} {t0+29/fclk+tr} {cm+20m})
xrp5 sp5 inp5 0 rppd w=0.5u l=19u
xrn5 cm inn5 0 rppd w=0.5u l=19u
vp6 sp6 0 pwl(0 {cm-20m} {t0+2/fclk} {cm-20m} {t0+2/fclk+tr} {cm+20m}
+ {t0+3/fclk} {cm+20m} {t0+3/fclk+tr} {cm-20m} {t0+6/fclk} {cm-20m} {t0+6/fclk+tr} {cm+20m}
+ {t0+7/fclk} {cm+20m} {t0+7/fclk+tr} {cm-20m} {t0+10/fclk} {cm-20m} {t0+10/fclk+tr} {cm+20m}
+ {t0+11/fclk} {cm+20m} {t0+11/fclk+tr} {cm-20m} {t0+14/fclk} {cm-20m} {t0+14/fclk+tr} {cm+20m}
+ {t0+15/fclk} {cm+20m} {t0+15/fclk+tr} {cm-20m} {t0+17/fclk} {cm-20m} {t0+17/fclk+tr} {cm+20m}
+ {t0+20/fclk} {cm+20m} {t0+20/fclk+tr} {cm-20m} {t0+21/fclk} {cm-20m} {t0+21/fclk+tr} {cm+20m}
+ {t0+24/fclk} {cm+20m} {t0+24/fclk+tr} {cm-20m} {t0+25/fclk} {cm-20m} {t0+25/fclk+tr} {cm+20m}
+ {t0+28/fclk} {cm+20m} {t0+28/fclk+tr} {cm-20m} {t0+29/fclk} {cm-20m} {t0+29/fclk+tr} {cm+20m})
xrp6 sp6 inp6 0 rppd w=0.5u l=19u
xrn6 cm inn6 0 rppd w=0.5u l=19u
vp7 sp7 0 pwl(0 {cm-20m} {t0+2/fclk} {cm-20m} {t0+2/fclk+tr} {cm+20m}
+ {t0+3/fclk} {cm+20m} {t0+3/fclk+tr} {cm-20m} {t0+6/fclk} {cm-20m} {t0+6/fclk+tr} {cm+20m}
+ {t0+7/fclk} {cm+20m} {t0+7/fclk+tr} {cm-20m} {t0+10/fclk} {cm-20m} {t0+10/fclk+tr} {cm+20m}
+ {t0+11/fclk} {cm+20m} {t0+11/fclk+tr} {cm-20m} {t0+14/fclk} {cm-20m} {t0+14/fclk+tr} {cm+20m}
+ {t0+15/fclk} {cm+20m} {t0+15/fclk+tr} {cm-20m} {t0+17/fclk} {cm-20m} {t0+17/fclk+tr} {cm+20m}
+ {t0+20/fclk} {cm+20m} {t0+20/fclk+tr} {cm-20m} {t0+21/fclk} {cm-20m} {t0+21/fclk+tr} {cm+20m}
+ {t0+24/fclk} {cm+20m} {t0+24/fclk+tr} {cm-20m} {t0+25/fclk} {cm-20m} {t0+25/fclk+tr} {cm+20m}
+ {t0+28/fclk} {cm+20m} {t0+28/fclk+tr} {cm-20m} {t0+29/fclk} {cm-20m} {t0+29/fclk+tr} {cm+20m})
xrp7 sp7 inp7 0 rppd w=0.5u l=19u
xrn7 cm inn7 0 rppd w=0.5u l=19u
vp8 sp8 0 pwl(0 {cm-20m} {t0+2/fclk} {cm-20m} {t0+2/fclk+tr} {cm+20m}
+ {t0+3/fclk} {cm+20m} {t0+3/fclk+tr} {cm-20m} {t0+6/fclk} {cm-20m} {t0+6/fclk+tr} {cm+20m}
+ {t0+7/fclk} {cm+20m} {t0+7/fclk+tr} {cm-20m} {t0+10/fclk} {cm-20m} {t0+10/fclk+tr} {cm+20m}
+ {t0+11/fclk} {cm+20m} {t0+11/fclk+tr} {cm-20m} {t0+14/fclk} {cm-20m} {t0+14/fclk+tr} {cm+20m}
+ {t0+15/fclk} {cm+20m} {t0+15/fclk+tr} {cm-20m} {t0+17/fclk} {cm-20m} {t0+17/fclk+tr} {cm+1u}
+ {t0+18/fclk} {cm+1u} {t0+18/fclk+tr} {cm+20m} {t0+19/fclk} {cm+20m} {t0+19/fclk+tr} {cm-1u}
+ {t0+20/fclk} {cm-1u} {t0+20/fclk+tr} {cm-20m} {t0+21/fclk} {cm-20m} {t0+21/fclk+tr} {cm+20u}
+ {t0+22/fclk} {cm+20u} {t0+22/fclk+tr} {cm+20m} {t0+23/fclk} {cm+20m} {t0+23/fclk+tr} {cm-20u}
+ {t0+24/fclk} {cm-20u} {t0+24/fclk+tr} {cm-20m} {t0+25/fclk} {cm-20m} {t0+25/fclk+tr} {cm+20m}
+ {t0+28/fclk} {cm+20m} {t0+28/fclk+tr} {cm-20m} {t0+29/fclk} {cm-20m} {t0+29/fclk+tr} {cm+20m})
xrp8 sp8 inp8 0 rppd w=0.5u l=19u
xrn8 cm inn8 0 rppd w=0.5u l=19u
vp9 sp9 0 pwl(0 {cm-20m} {t0+2/fclk} {cm-20m} {t0+2/fclk+tr} {cm+20m}
+ {t0+3/fclk} {cm+20m} {t0+3/fclk+tr} {cm-20m} {t0+6/fclk} {cm-20m} {t0+6/fclk+tr} {cm+20m}
+ {t0+7/fclk} {cm+20m} {t0+7/fclk+tr} {cm-20m} {t0+10/fclk} {cm-20m} {t0+10/fclk+tr} {cm+20m}
+ {t0+11/fclk} {cm+20m} {t0+11/fclk+tr} {cm-20m} {t0+14/fclk} {cm-20m} {t0+14/fclk+tr} {cm+20m}
+ {t0+15/fclk} {cm+20m} {t0+15/fclk+tr} {cm-20m} {t0+18/fclk} {cm-20m} {t0+18/fclk+tr} {cm+20m}
+ {t0+19/fclk} {cm+20m} {t0+19/fclk+tr} {cm-20m} {t0+22/fclk} {cm-20m} {t0+22/fclk+tr} {cm+20m}
+ {t0+23/fclk} {cm+20m} {t0+23/fclk+tr} {cm-20m} {t0+25/fclk} {cm-20m} {t0+25/fclk+tr} {cm+20m}
+ {t0+28/fclk} {cm+20m} {t0+28/fclk+tr} {cm-20m} {t0+29/fclk} {cm-20m} {t0+29/fclk+tr} {cm+20m})
xrp9 sp9 inp9 0 rppd w=0.5u l=19u
xrn9 cm inn9 0 rppd w=0.5u l=19u
vp10 sp10 0 pwl(0 {cm-20m} {t0+2/fclk} {cm-20m} {t0+2/fclk+tr} {cm+20m}
+ {t0+3/fclk} {cm+20m} {t0+3/fclk+tr} {cm-20m} {t0+6/fclk} {cm-20m} {t0+6/fclk+tr} {cm+20m}
+ {t0+7/fclk} {cm+20m} {t0+7/fclk+tr} {cm-20m} {t0+10/fclk} {cm-20m} {t0+10/fclk+tr} {cm+20m}
+ {t0+11/fclk} {cm+20m} {t0+11/fclk+tr} {cm-20m} {t0+14/fclk} {cm-20m} {t0+14/fclk+tr} {cm+20m}
+ {t0+15/fclk} {cm+20m} {t0+15/fclk+tr} {cm-20m} {t0+18/fclk} {cm-20m} {t0+18/fclk+tr} {cm+20m}
+ {t0+19/fclk} {cm+20m} {t0+19/fclk+tr} {cm-20m} {t0+22/fclk} {cm-20m} {t0+22/fclk+tr} {cm+20m}
+ {t0+23/fclk} {cm+20m} {t0+23/fclk+tr} {cm-20m} {t0+25/fclk} {cm-20m} {t0+25/fclk+tr} {cm+20m}
+ {t0+28/fclk} {cm+20m} {t0+28/fclk+tr} {cm-20m} {t0+29/fclk} {cm-20m} {t0+29/fclk+tr} {cm+20m})
xrp10 sp10 inp10 0 rppd w=0.5u l=19u
xrn10 cm inn10 0 rppd w=0.5u l=19u
vp11 sp11 0 pwl(0 {cm-20m} {t0+2/fclk} {cm-20m} {t0+2/fclk+tr} {cm+20m}
+ {t0+3/fclk} {cm+20m} {t0+3/fclk+tr} {cm-20m} {t0+6/fclk} {cm-20m} {t0+6/fclk+tr} {cm+20m}
+ {t0+7/fclk} {cm+20m} {t0+7/fclk+tr} {cm-20m} {t0+10/fclk} {cm-20m} {t0+10/fclk+tr} {cm+20m}
+ {t0+11/fclk} {cm+20m} {t0+11/fclk+tr} {cm-20m} {t0+14/fclk} {cm-20m} {t0+14/fclk+tr} {cm+20m}
+ {t0+15/fclk} {cm+20m} {t0+15/fclk+tr} {cm-20m} {t0+18/fclk} {cm-20m} {t0+18/fclk+tr} {cm+20m}
+ {t0+19/fclk} {cm+20m} {t0+19/fclk+tr} {cm-20m} {t0+22/fclk} {cm-20m} {t0+22/fclk+tr} {cm+20m}
+ {t0+23/fclk} {cm+20m} {t0+23/fclk+tr} {cm-20m} {t0+25/fclk} {cm-20m} {t0+25/fclk+tr} {cm+20m}
+ {t0+28/fclk} {cm+20m} {t0+28/fclk+tr} {cm-20m} {t0+29/fclk} {cm-20m} {t0+29/fclk+tr} {cm+20m})
xrp11 sp11 inp11 0 rppd w=0.5u l=19u
xrn11 cm inn11 0 rppd w=0.5u l=19u
vp12 sp12 0 pwl(0 {cm-20m} {t0+2/fclk} {cm-20m} {t0+2/fclk+tr} {cm+20m}
+ {t0+3/fclk} {cm+20m} {t0+3/fclk+tr} {cm-20m} {t0+6/fclk} {cm-20m} {t0+6/fclk+tr} {cm+20m}
+ {t0+7/fclk} {cm+20m} {t0+7/fclk+tr} {cm-20m} {t0+10/fclk} {cm-20m} {t0+10/fclk+tr} {cm+20m}
+ {t0+11/fclk} {cm+20m} {t0+11/fclk+tr} {cm-20m} {t0+14/fclk} {cm-20m} {t0+14/fclk+tr} {cm+20m}
+ {t0+15/fclk} {cm+20m} {t0+15/fclk+tr} {cm-20m} {t0+18/fclk} {cm-20m} {t0+18/fclk+tr} {cm+20m}
+ {t0+19/fclk} {cm+20m} {t0+19/fclk+tr} {cm-20m} {t0+22/fclk} {cm-20m} {t0+22/fclk+tr} {cm+20m}
+ {t0+23/fclk} {cm+20m} {t0+23/fclk+tr} {cm-20m} {t0+25/fclk} {cm-20m} {t0+25/fclk+tr} {cm+1u}
+ {t0+26/fclk} {cm+1u} {t0+26/fclk+tr} {cm+20m} {t0+27/fclk} {cm+20m} {t0+27/fclk+tr} {cm-1u}
+ {t0+28/fclk} {cm-1u} {t0+28/fclk+tr} {cm-20m} {t0+29/fclk} {cm-20m} {t0+29/fclk+tr} {cm+20u}
+ {t0+30/fclk} {cm+20u} {t0+30/fclk+tr} {cm+20m} {t0+31/fclk} {cm+20m} {t0+31/fclk+tr} {cm-20u})
xrp12 sp12 inp12 0 rppd w=0.5u l=19u
xrn12 cm inn12 0 rppd w=0.5u l=19u
vp13 sp13 0 pwl(0 {cm-20m} {t0+2/fclk} {cm-20m} {t0+2/fclk+tr} {cm+20m}
+ {t0+3/fclk} {cm+20m} {t0+3/fclk+tr} {cm-20m} {t0+6/fclk} {cm-20m} {t0+6/fclk+tr} {cm+20m}
+ {t0+7/fclk} {cm+20m} {t0+7/fclk+tr} {cm-20m} {t0+10/fclk} {cm-20m} {t0+10/fclk+tr} {cm+20m}
+ {t0+11/fclk} {cm+20m} {t0+11/fclk+tr} {cm-20m} {t0+14/fclk} {cm-20m} {t0+14/fclk+tr} {cm+20m}
+ {t0+15/fclk} {cm+20m} {t0+15/fclk+tr} {cm-20m} {t0+18/fclk} {cm-20m} {t0+18/fclk+tr} {cm+20m}
+ {t0+19/fclk} {cm+20m} {t0+19/fclk+tr} {cm-20m} {t0+22/fclk} {cm-20m} {t0+22/fclk+tr} {cm+20m}
+ {t0+23/fclk} {cm+20m} {t0+23/fclk+tr} {cm-20m} {t0+26/fclk} {cm-20m} {t0+26/fclk+tr} {cm+20m}
+ {t0+27/fclk} {cm+20m} {t0+27/fclk+tr} {cm-20m} {t0+30/fclk} {cm-20m} {t0+30/fclk+tr} {cm+20m}
+ {t0+31/fclk} {cm+20m} {t0+31/fclk+tr} {cm-20m})
xrp13 sp13 inp13 0 rppd w=0.5u l=19u
xrn13 cm inn13 0 rppd w=0.5u l=19u
vp14 sp14 0 pwl(0 {cm-20m} {t0+2/fclk} {cm-20m} {t0+2/fclk+tr} {cm+20m}
+ {t0+3/fclk} {cm+20m} {t0+3/fclk+tr} {cm-20m} {t0+6/fclk} {cm-20m} {t0+6/fclk+tr} {cm+20m}
+ {t0+7/fclk} {cm+20m} {t0+7/fclk+tr} {cm-20m} {t0+10/fclk} {cm-20m} {t0+10/fclk+tr} {cm+20m}
+ {t0+11/fclk} {cm+20m} {t0+11/fclk+tr} {cm-20m} {t0+14/fclk} {cm-20m} {t0+14/fclk+tr} {cm+20m}
+ {t0+15/fclk} {cm+20m} {t0+15/fclk+tr} {cm-20m} {t0+18/fclk} {cm-20m} {t0+18/fclk+tr} {cm+20m}
+ {t0+19/fclk} {cm+20m} {t0+19/fclk+tr} {cm-20m} {t0+22/fclk} {cm-20m} {t0+22/fclk+tr} {cm+20m}
+ {t0+23/fclk} {cm+20m} {t0+23/fclk+tr} {cm-20m} {t0+26/fclk} {cm-20m} {t0+26/fclk+tr} {cm+20m}
+ {t0+27/fclk} {cm+20m} {t0+27/fclk+tr} {cm-20m} {t0+30/fclk} {cm-20m} {t0+30/fclk+tr} {cm+20m}
+ {t0+31/fclk} {cm+20m} {t0+31/fclk+tr} {cm-20m})
xrp14 sp14 inp14 0 rppd w=0.5u l=19u
xrn14 cm inn14 0 rppd w=0.5u l=19u
vp15 sp15 0 pwl(0 {cm-20m} {t0+2/fclk} {cm-20m} {t0+2/fclk+tr} {cm+20m}
+ {t0+3/fclk} {cm+20m} {t0+3/fclk+tr} {cm-20m} {t0+6/fclk} {cm-20m} {t0+6/fclk+tr} {cm+20m}
+ {t0+7/fclk} {cm+20m} {t0+7/fclk+tr} {cm-20m} {t0+10/fclk} {cm-20m} {t0+10/fclk+tr} {cm+20m}
+ {t0+11/fclk} {cm+20m} {t0+11/fclk+tr} {cm-20m} {t0+14/fclk} {cm-20m} {t0+14/fclk+tr} {cm+20m}
+ {t0+15/fclk} {cm+20m} {t0+15/fclk+tr} {cm-20m} {t0+18/fclk} {cm-20m} {t0+18/fclk+tr} {cm+20m}
+ {t0+19/fclk} {cm+20m} {t0+19/fclk+tr} {cm-20m} {t0+22/fclk} {cm-20m} {t0+22/fclk+tr} {cm+20m}
+ {t0+23/fclk} {cm+20m} {t0+23/fclk+tr} {cm-20m} {t0+26/fclk} {cm-20m} {t0+26/fclk+tr} {cm+20m}
+ {t0+27/fclk} {cm+20m} {t0+27/fclk+tr} {cm-20m} {t0+30/fclk} {cm-20m} {t0+30/fclk+tr} {cm+20m}
+ {t0+31/fclk} {cm+20m} {t0+31/fclk+tr} {cm-20m})
xrp15 sp15 inp15 0 rppd w=0.5u l=19u
xrn15 cm inn15 0 rppd w=0.5u l=19u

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
xiso0 q0 en d0 vdd 0 hulmux_isolation
cpin0 d0 0 20f
xiso1 q1 en d1 vdd 0 hulmux_isolation
cpin1 d1 0 20f
xiso2 q2 en d2 vdd 0 hulmux_isolation
cpin2 d2 0 20f
xiso3 q3 en d3 vdd 0 hulmux_isolation
cpin3 d3 0 20f

* cp and cn are the register's buffered clock phases, which close its masters about 120 ps after its clk port
* at tt. They stay inner nets, labelled on metal once outreg is drawn, because a hold margin taken from the
* port would read that much too high.
.save v(clk) v(clkl) v(clkr) v(xreg.cp) v(xreg.cn) v(b3) v(b2) v(b1) v(b0) v(d3) v(d2) v(d1) v(d0)
.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)

.tran 10p {2.8n + 33.2/fclk} 0 {step_cap}
.control
run
wrdata register_timing.dat v(clk) v(clkl) v(clkr) v(xreg.cp) v(xreg.cn) v(b3) v(b2) v(b1) v(b0) v(d3) v(d2) v(d1) v(d0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.endc
.end
