Latch hold through reset

* supply everything from vdd through 0.5 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* drive the clock and enable
vclk clksrc 0 pulse(0 {vdd} 1n 125p 125p {0.5/fclk-125p} {1/fclk})
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 100p 0 225p {vdd})
ren ensrc en 100

* gate the clock, clkl is the clk pin of the latch under test
xclkgen clk en clkl clkr vdd 0 clkgen

* load clkl with 14 more latch clock pins, each the latch's clock inverter and the gates it drives
* The sizes copy those in cells/latch.sp and must follow them.
.subckt latch_clock_pin clk vdd vss
xmckp clkb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmckn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u
xmtail vdd clkb vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmrs1 vss clkb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmrs2 vss clkb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmro1 vss clkb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmro2 vss clkb vss vss sg13_lv_nmos w=0.3u l=0.13u
cwclk clk vss 3f
cwclkb clkb vss 1f
.ends latch_clock_pin
xpin1 clkl vdd 0 latch_clock_pin
xpin2 clkl vdd 0 latch_clock_pin
xpin3 clkl vdd 0 latch_clock_pin
xpin4 clkl vdd 0 latch_clock_pin
xpin5 clkl vdd 0 latch_clock_pin
xpin6 clkl vdd 0 latch_clock_pin
xpin7 clkl vdd 0 latch_clock_pin
xpin8 clkl vdd 0 latch_clock_pin
xpin9 clkl vdd 0 latch_clock_pin
xpin10 clkl vdd 0 latch_clock_pin
xpin11 clkl vdd 0 latch_clock_pin
xpin12 clkl vdd 0 latch_clock_pin
xpin13 clkl vdd 0 latch_clock_pin
xpin14 clkl vdd 0 latch_clock_pin

* load clkr with the register and six sequencer flip-flops
xreg 0 0 0 0 clkr d3 d2 d1 d0 vdd 0 outreg
xseq1 seq1 seqn1 clkr 0 vdd vdd 0 sg13g2_dfrbp_1
xseq2 seq2 seqn2 clkr 0 vdd vdd 0 sg13g2_dfrbp_1
xseq3 seq3 seqn3 clkr 0 vdd vdd 0 sg13g2_dfrbp_1
xseq4 seq4 seqn4 clkr 0 vdd vdd 0 sg13g2_dfrbp_1
xseq5 seq5 seqn5 clkr 0 vdd vdd 0 sg13g2_dfrbp_1
xseq6 seq6 seqn6 clkr 0 vdd vdd 0 sg13g2_dfrbp_1

* drive the inputs as the preamp does, from 0.29 V through 10 kohm of rppd
* The difference changes in the middle of each low phase: +2, -2, -2, +50, -50, +2, +50, +50, -2, +50, -50 mV.
.param cm=0.29
.param t0={1n+0.75/fclk}
.param tr=100p
vinp srcp 0 pwl(0 {cm+1m}
+ {t0}          {cm+1m}  {t0+tr}          {cm-1m}
+ {t0+1/fclk}   {cm-1m}  {t0+1/fclk+tr}   {cm-1m}
+ {t0+2/fclk}   {cm-1m}  {t0+2/fclk+tr}   {cm+25m}
+ {t0+3/fclk}   {cm+25m} {t0+3/fclk+tr}   {cm-25m}
+ {t0+4/fclk}   {cm-25m} {t0+4/fclk+tr}   {cm+1m}
+ {t0+5/fclk}   {cm+1m}  {t0+5/fclk+tr}   {cm+25m}
+ {t0+6/fclk}   {cm+25m} {t0+6/fclk+tr}   {cm+25m}
+ {t0+7/fclk}   {cm+25m} {t0+7/fclk+tr}   {cm-1m}
+ {t0+8/fclk}   {cm-1m}  {t0+8/fclk+tr}   {cm+25m}
+ {t0+9/fclk}   {cm+25m} {t0+9/fclk+tr}   {cm-25m})
vinn srcn 0 pwl(0 {cm-1m}
+ {t0}          {cm-1m}  {t0+tr}          {cm+1m}
+ {t0+1/fclk}   {cm+1m}  {t0+1/fclk+tr}   {cm+1m}
+ {t0+2/fclk}   {cm+1m}  {t0+2/fclk+tr}   {cm-25m}
+ {t0+3/fclk}   {cm-25m} {t0+3/fclk+tr}   {cm+25m}
+ {t0+4/fclk}   {cm+25m} {t0+4/fclk+tr}   {cm-1m}
+ {t0+5/fclk}   {cm-1m}  {t0+5/fclk+tr}   {cm-25m}
+ {t0+6/fclk}   {cm-25m} {t0+6/fclk+tr}   {cm-25m}
+ {t0+7/fclk}   {cm-25m} {t0+7/fclk+tr}   {cm+1m}
+ {t0+8/fclk}   {cm+1m}  {t0+8/fclk+tr}   {cm-25m}
+ {t0+9/fclk}   {cm-25m} {t0+9/fclk+tr}   {cm+25m})
xrp srcp inp 0 rppd w=1u l=38.4u
xrn srcn inn 0 rppd w=1u l=38.4u

* test one latch
xlatch inp inn clkl q qb vdd 0 latch

* load each output with three inverters of the kit's inv_1 size, for the encoder gate inputs
.subckt gate_load a vdd vss
xmp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xmn y a vss vss sg13_lv_nmos w=0.74u l=0.13u
.ends gate_load
xloadq1 q vdd 0 gate_load
xloadq2 q vdd 0 gate_load
xloadq3 q vdd 0 gate_load
xloadqb1 qb vdd 0 gate_load
xloadqb2 qb vdd 0 gate_load
xloadqb3 qb vdd 0 gate_load

* start from a settled SR state, so the first reset phase shows no resolution
.ic v(q)=0

.save v(clkl) v(q) v(qb)
.tran 20p {1n+11/fclk}
.control
run
wrdata latch_hold.dat v(clkl) v(q) v(qb)
.endc
.end
