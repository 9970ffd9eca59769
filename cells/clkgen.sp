* Clock gate and buffers

.subckt clkgen clk en clkl clkr vdd vss

* gate the clock with en
* en sits next to the output in the NMOS stack, so a running clk only moves the stack node while en is low
* 1 um devices, as the gate drives only the first stage of each buffer
xmgpc gate clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xmgpe gate en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmgne gate en stack vss sg13_lv_nmos w=1u l=0.13u
xmgnc stack clk vss vss sg13_lv_nmos w=1u l=0.13u

* power-down: stack node held at vss, so a stopped clock leaves no node to leakage
xmenp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmenn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
xmstackoff stack enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* drive the latch clock, three stages at a fan-out near four into the 15 latch clk pins (about 80 fF)
xml1p clkl1 gate vdd vdd sg13_lv_pmos w=1u l=0.13u
xml1n clkl1 gate vss vss sg13_lv_nmos w=0.5u l=0.13u
xml2p clkl2 clkl1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xml2n clkl2 clkl1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xml3p clkl clkl2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xml3n clkl clkl2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2

* drive the register and sequencer clock, three stages into about ten flip-flop clock pins
xmr1p clkr1 gate vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmr1n clkr1 gate vss vss sg13_lv_nmos w=0.3u l=0.13u
xmr2p clkr2 clkr1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmr2n clkr2 clkr1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmr3p clkr clkr2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmr3n clkr clkr2 vss vss sg13_lv_nmos w=1.5u l=0.13u

* add estimated wiring
cwgate gate vss 1f
cwstack stack vss 1f
cwenb enb vss 1f
cwclkl1 clkl1 vss 1f
cwclkl2 clkl2 vss 1f
cwclkr1 clkr1 vss 1f
cwclkr2 clkr2 vss 1f
cwclkr clkr vss 1f
.ends clkgen
