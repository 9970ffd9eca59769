Hulmux comparator thresholds on the real ladder and bias

* supply, references and enable
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 20
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 20
ven enable_source 0 {vdd}
ren enable_source en 100

* clock: one decision at 0.3 ns, read at 3.3 ns, as in the offset bench
vclock clock_source 0 pulse(0 {vdd} 0.2375n 125p 125p {0.5/fclk-125p} {1/fclk})
rclock clock_source clk 50

* reference and bias as in the converter
xladder vrefp vrefn en tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 ladder
xbias en tap13 sense vbp vdd 0 bias
* replica preamp as in the converter
xreplica tap8 tap8 vbp en sense sense vdd 0 preamp
xclkgen clk en clkl clkr vdd 0 clkgen

* three encoder gate inputs on q, one on qb
.subckt gate_loads q qb vdd vss
xmpq1 nq1 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnq1 nq1 q vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpq2 nq2 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnq2 nq2 q vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpq3 nq3 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnq3 nq3 q vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpb1 nb1 qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnb1 nb1 qb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends gate_loads

* Newton from the zero start never converges on this deck, so every operating point goes straight to gmin stepping.
.option noopiter

* comparators, their cell copies and the search are added by hulmux.blocks
