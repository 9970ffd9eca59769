* Hulmux converter top

* wake-up sequencer, mapped to sg13g2 cells by `make sequencer`
.include build/sequencer/sequencer.sp

* switched rail for the latches, encoder and register
.subckt hulmux_rail en vdd vddsw vss
* enable inverter, minimum size, it only drives the header gate
xmpi enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmni enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
* header: L = 0.2 um leaks a quarter of a minimum-length device, about 29 to 47 ohm over corners
xmhead vddsw enb vdd vdd sg13_lv_pmos w=96u l=0.2u ng=16
* discharge in power-down, so the rail and everything on it rest at vss
* Minimum length leaks least while enabled. 2 um takes the 10 pF below a tenth of vdd 27 ns after en falls at
* ss_cold (13 ns at ff_hot) and holds it against the header leakage.
xmdischarge vddsw enb vss vss sg13_lv_nmos w=2u l=0.13u
* rail decoupling, four 2.4 pF plates
xcdec1 vddsw vss cap_cmim w=40u l=40u
xcdec2 vddsw vss cap_cmim w=40u l=40u
xcdec3 vddsw vss cap_cmim w=40u l=40u
xcdec4 vddsw vss cap_cmim w=40u l=40u
cw1 enb vss 1f
.ends hulmux_rail

* output isolation: an AND with en on the always-on rail
* the en device sits in the NMOS stack, so a collapsing input draws no current while en is low
.subckt hulmux_isolation a en y vdd vss
xmpa nq a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmpe nq en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmna nq a mid vss sg13_lv_nmos w=0.5u l=0.13u
xmne mid en vss vss sg13_lv_nmos w=0.5u l=0.13u
* hold the stack node at vdd in power-down, where a on the discharged rail turns both NMOS off
xmmid mid en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
* hold the input at vss in power-down
* Nothing on the dead rail drives a, and the gate current of xmpa, whose channel sits at vdd, lifted it to 135 mV.
xmenp enb en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmenn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
xmhold a enb vss vss sg13_lv_nmos w=0.15u l=0.13u
* output inverter sized for the 20 fF pin load
xmpo y nq vdd vdd sg13_lv_pmos w=2u l=0.13u
xmno y nq vss vss sg13_lv_nmos w=1u l=0.13u
cw1 nq vss 1f
cw2 mid vss 1f
cw3 enb vss 1f
.ends hulmux_isolation

.subckt hulmux vin vrefp vrefn clk en d3 d2 d1 d0 valid vdd vss

* supply decoupling
xdecap vdd vss decap

* supply feeds by block
* Zero-volt sources, so that the power bench reads each block's current at its supply port, which an extracted
* block keeps. The isolation gates and the decoupling draw straight from vdd.
vfeed_bias vdd vdd_bias 0
vfeed_replica vdd vdd_replica 0
vfeed_preamps vdd vdd_preamps 0
vfeed_clkgen vdd vdd_clkgen 0
vfeed_rail vdd vdd_rail 0
vfeed_sequencer vdd vdd_sequencer 0

* references and bias
xladder vrefp vrefn en tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder
xbias en tap13 sense vbp vdd_bias vss bias
* replica preamp with both inputs on tap8; its outputs are shorted, so they sit at the common mode
xreplica tap8 tap8 vbp en sense sense vdd_replica vss preamp

* clock gate and switched rail
xclkgen clk en clkl clkr vdd_clkgen vss clkgen
xrail en vdd_rail vddsw vss hulmux_rail

* comparators: q is high when vin is above the tap
xpre1 vin tap1 vbp en outp1 outn1 vdd_preamps vss preamp
xpre2 vin tap2 vbp en outp2 outn2 vdd_preamps vss preamp
xpre3 vin tap3 vbp en outp3 outn3 vdd_preamps vss preamp
xpre4 vin tap4 vbp en outp4 outn4 vdd_preamps vss preamp
xpre5 vin tap5 vbp en outp5 outn5 vdd_preamps vss preamp
xpre6 vin tap6 vbp en outp6 outn6 vdd_preamps vss preamp
xpre7 vin tap7 vbp en outp7 outn7 vdd_preamps vss preamp
xpre8 vin tap8 vbp en outp8 outn8 vdd_preamps vss preamp
xpre9 vin tap9 vbp en outp9 outn9 vdd_preamps vss preamp
xpre10 vin tap10 vbp en outp10 outn10 vdd_preamps vss preamp
xpre11 vin tap11 vbp en outp11 outn11 vdd_preamps vss preamp
xpre12 vin tap12 vbp en outp12 outn12 vdd_preamps vss preamp
xpre13 vin tap13 vbp en outp13 outn13 vdd_preamps vss preamp
xpre14 vin tap14 vbp en outp14 outn14 vdd_preamps vss preamp
xpre15 vin tap15 vbp en outp15 outn15 vdd_preamps vss preamp
xlat1 outp1 outn1 clkl t1 tb1 vddsw vss latch
xlat2 outp2 outn2 clkl t2 tb2 vddsw vss latch
xlat3 outp3 outn3 clkl t3 tb3 vddsw vss latch
xlat4 outp4 outn4 clkl t4 tb4 vddsw vss latch
xlat5 outp5 outn5 clkl t5 tb5 vddsw vss latch
xlat6 outp6 outn6 clkl t6 tb6 vddsw vss latch
xlat7 outp7 outn7 clkl t7 tb7 vddsw vss latch
xlat8 outp8 outn8 clkl t8 tb8 vddsw vss latch
xlat9 outp9 outn9 clkl t9 tb9 vddsw vss latch
xlat10 outp10 outn10 clkl t10 tb10 vddsw vss latch
xlat11 outp11 outn11 clkl t11 tb11 vddsw vss latch
xlat12 outp12 outn12 clkl t12 tb12 vddsw vss latch
xlat13 outp13 outn13 clkl t13 tb13 vddsw vss latch
xlat14 outp14 outn14 clkl t14 tb14 vddsw vss latch
xlat15 outp15 outn15 clkl t15 tb15 vddsw vss latch

* encoder and register
xenc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb4 tb8 tb12 b3 b2 b1 b0 vddsw vss encoder
xreg b3 b2 b1 b0 clkr q3 q2 q1 q0 vddsw vss outreg
* routes from the encoder to the register, which sits beside the encoder's output row: about 15 um
* of 0.2 um Metal2 each, at 80 aF/um (kit extraction rules, worst-case area plus fringe)
cwb3 b3 vss 1.2f
cwb2 b2 vss 1.2f
cwb1 b1 vss 1.2f
cwb0 b0 vss 1.2f

* wake-up sequencer on the always-on rail, clocked by clkr
xseq clkr en ready vdd_sequencer vss sequencer
* clkr route from the clock buffers to the sequencer, about 25 um of Metal2
cwclkr clkr vss 2f
cwready ready vss 1f

* isolated outputs
xiso3 q3 en d3 vdd vss hulmux_isolation
xiso2 q2 en d2 vdd vss hulmux_isolation
xiso1 q1 en d1 vdd vss hulmux_isolation
xiso0 q0 en d0 vdd vss hulmux_isolation
xisovalid ready en valid vdd vss hulmux_isolation
.ends hulmux
