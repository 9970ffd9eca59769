* Output register

* one static master-slave flip-flop, taking b on the rising edge
* The latches' NOR stages hold each decision until the next one, so the code is taken a full period after its
* decision, on the rising edge just before the next decision can change it. A latch that resolves late then has
* almost a whole period to settle, where the falling edge left it half a period less the encoder delay.
* cp and cn are the buffered clock and its inverse, shared by the four bits
.subckt outreg_bit b cp cn d vdd vss

* sample b in the master while the clock is low
* 0.3 um gates load the encoder lightly, the inverter drives the slave gate and keeper
xmm1n b cn m1 vss sg13_lv_nmos w=0.3u l=0.13u
xmm1p b cp m1 vdd sg13_lv_pmos w=0.3u l=0.13u
xmm2p m2 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmm2n m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u

* keep the master while the clock is high, with a weak inverter
xmm3p m3 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmm3n m3 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmm4n m3 cp m1 vss sg13_lv_nmos w=0.3u l=0.13u
xmm4p m3 cn m1 vdd sg13_lv_pmos w=0.3u l=0.13u

* pass to the slave while the clock is high
xms1n m2 cp s1 vss sg13_lv_nmos w=0.3u l=0.13u
xms1p m2 cn s1 vdd sg13_lv_pmos w=0.3u l=0.13u
xms2p s2 s1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms2n s2 s1 vss vss sg13_lv_nmos w=0.15u l=0.13u

* keep the slave while the clock is low, with weak inverters
xms3p s3 s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms3n s3 s2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms4n s3 cn s1 vss sg13_lv_nmos w=0.3u l=0.13u
xms4p s3 cp s1 vdd sg13_lv_pmos w=0.3u l=0.13u

* drive 5 fF of wire and one isolation gate
xmdp d s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmdn d s1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* add estimated wiring
cwm1 m1 vss 1f
cwm2 m2 vss 1f
cwm3 m3 vss 1f
cws1 s1 vss 1f
cws2 s2 vss 1f
cws3 s3 vss 1f
cwd d vss 5f
.ends outreg_bit

.subckt outreg b3 b2 b1 b0 clk d3 d2 d1 d0 vdd vss

* buffer the clock phases, each drives 16 transmission-gate devices of 0.3 um
xmcnp cn clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xmcnn cn clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xmcpp cp cn vdd vdd sg13_lv_pmos w=1u l=0.13u
xmcpn cp cn vss vss sg13_lv_nmos w=0.5u l=0.13u

* register the four bits, b3 is the MSB
xbit3 b3 cp cn d3 vdd vss outreg_bit
xbit2 b2 cp cn d2 vdd vss outreg_bit
xbit1 b1 cp cn d1 vdd vss outreg_bit
xbit0 b0 cp cn d0 vdd vss outreg_bit

* add estimated wiring
cwcn cn vss 1f
cwcp cp vss 1f
.ends outreg
