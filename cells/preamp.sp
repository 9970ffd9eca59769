* Comparator preamplifier

.subckt preamp inp inn vbp en outp outn vdd vss

* tail, a 3:1 copy of the bias diode
* L = 0.2 um keeps the gate load on vbp small, at some loss of current at tap 15.
xmtail tail vbp vdd vdd sg13_lv_pmos w=30u l=0.2u ng=6

* input pair: W*L = 7.8 um2 each for 0.79 mV of threshold sigma a device
* The wells sit at vdd, so body effect lifts the tail node and keeps tap 1 in saturation at ff_hot.
* Eight fingers gave more bandwidth than 1, 2 or 4 in a sweep at every corner.
* outp is the drain on the inn side, so it rises when inp is above inn.
xmin1 outn inp tail vdd sg13_lv_pmos w=26u l=0.3u ng=8
xmin2 outp inn tail vdd sg13_lv_pmos w=26u l=0.3u ng=8

* loads: about 10.6 kOhm, so 28 uA a side makes 0.29 V
xrl1 outn bottom vss rppd w=1u l=41u
xrl2 outp bottom vss rppd w=1u l=41u

* load switch, shared so that its drop is common mode
* 3 um costs about 10 mV of drop. In power-down both of its ends rest at vss, so it carries no current there.
* It stays from the run that stopped wakeup at tt without it. Those stops came from the simulator's tolerance,
* not from the circuit, so no run has shown that the converter needs it.
xmsw bottom en vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* power-down: outputs, loads and tail held at vss
* The latch inputs then rest at the level of their discharged rail, so no gate current lifts the latch nodes.
* The tail pull-down takes the tail PMOS off-current, about 30 nA at ff_hot, the one path with one device off.
* 0.15 um devices cost under 1 % of bandwidth.
xmenp enb en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmenn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
xmoffp outp enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xmoffn outn enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xmofftail tail enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* wiring
cwinp inp vss 3f
cwinn inn vss 3f
cwtail tail vss 1f
cwoutp outp vss 1f
cwoutn outn vss 1f
cwbottom bottom vss 1f
cwenb enb vss 1f
.ends preamp
