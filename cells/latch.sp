* Comparator latch

.subckt latch inp inn clk q qb vdd vss

* invert the clock for the tail and reset gates
* the NMOS opens the tail, so it is the wider device
xmckp clkb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmckn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u

* switch the tail and limit the pair current
* The pair's gate drive is vdd less the 0.29 V preamp load, largest at ff, 85 C, 1.08 V. A 0.9 um switch holds
* its current down, so the pair integrates longer before the cross pairs take over and refers less of their
* mismatch to the input. It costs about 40 % of decision time: 1 mV takes 1.73 ns from clkl at ss_cold.
xmtail tail clkb vdd vdd sg13_lv_pmos w=0.9u l=0.13u

* compare the inputs
* W*L of 1.4 um2 each gives 2.6 mV of threshold sigma across the pair. 0.35 um also shrinks the length
* term, and the gate, which loads the preamp, leaves it 3 % of bandwidth margin at ss_hot.
xmin1 sneg inp tail vdd sg13_lv_pmos w=4u l=0.35u
xmin2 spos inn tail vdd sg13_lv_pmos w=4u l=0.35u

* regenerate, pos rises when inp is above inn
* Channels are longer than minimum for matching. The PMOS pair was sized for the fastest 1 mV decision at
* ss_cold, where both pairs regenerate near threshold; a 0.25 um PMOS pair was slower and raised the offset.
* The NMOS pair is 0.5 um long so that it takes over later and matches better: its threshold was the largest
* latch term at ff, 85 C, 1.08 V.
xmcp1 neg pos sneg vdd sg13_lv_pmos w=3u l=0.18u
xmcp2 pos neg spos vdd sg13_lv_pmos w=3u l=0.18u
xmcn1 neg pos vss vss sg13_lv_nmos w=1.5u l=0.5u
xmcn2 pos neg vss vss sg13_lv_nmos w=1.5u l=0.5u

* reset all four nodes low while clk is low, minimum width as the phase lasts 2.5 ns
xmrs1 sneg clkb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmrs2 spos clkb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmro1 neg clkb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmro2 pos clkb vss vss sg13_lv_nmos w=0.3u l=0.13u

* buffer pos and neg
* pos and neg rise together to about 0.5 V before they part, so the first inverter is ratioed
* for a high trip point to avoid passing that common rise on as a glitch
xmbp1 posb pos vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmbn1 posb pos vss vss sg13_lv_nmos w=0.2u l=0.13u
xmbp2 set posb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmbn2 set posb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmbp3 negb neg vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmbn3 negb neg vss vss sg13_lv_nmos w=0.2u l=0.13u
xmbp4 clear negb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmbn4 clear negb vss vss sg13_lv_nmos w=0.3u l=0.13u

* hold the decision in a NOR SR stage
* Both inputs sit low through reset, and a NOR latch holds on two low inputs.
* Sized to drive 5 fF of line and three encoder gates.
xmqbp1 qbm set vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmqbp2 qb q qbm vdd sg13_lv_pmos w=1.5u l=0.13u
xmqbn1 qb set vss vss sg13_lv_nmos w=0.6u l=0.13u
xmqbn2 qb q vss vss sg13_lv_nmos w=0.6u l=0.13u
xmqp1 qm clear vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmqp2 q qb qm vdd sg13_lv_pmos w=1.5u l=0.13u
xmqn1 q clear vss vss sg13_lv_nmos w=0.6u l=0.13u
xmqn2 q qb vss vss sg13_lv_nmos w=0.6u l=0.13u

* add estimated wiring
cwclk clk vss 3f
cwq q vss 5f
cwqb qb vss 5f
cwclkb clkb vss 1f
cwtail tail vss 1f
cwsneg sneg vss 1f
cwspos spos vss 1f
cwneg neg vss 1f
cwpos pos vss 1f
cwposb posb vss 1f
cwnegb negb vss 1f
cwset set vss 1f
cwclear clear vss 1f
cwqm qm vss 1f
cwqbm qbm vss 1f
.ends latch
