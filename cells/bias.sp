* Replica bias for the preamplifier tails

* loop amplifier and vbp driver
* The replica preamp is not in this cell. It is an instance of preamp at the level above, with both inputs on
* tap8 and its shorted outputs on sense, so that a drawn preamp serves the replica too.
.subckt bias en tap13 sense vbp vdd vss

* reference, about 5 uA
xmref pref pref vdd vdd sg13_lv_pmos w=1u l=0.5u
xrref pref refbottom vss rppd w=0.5u l=250u

* loop amplifier, sense on the output side
* 4 um by 1 um inputs hold the loop's own offset near 1.1 mV sigma, and 1 um loads give the gain.
* Split tails with a resistor between the sources cut the transconductance and keep the full tail current for slewing.
xmtail1 source1 pref vdd vdd sg13_lv_pmos w=1u l=0.5u
xmtail2 source2 pref vdd vdd sg13_lv_pmos w=1u l=0.5u
xrdegen source1 source2 vss rppd w=0.5u l=120u
xmin1 mirror tap13 source1 source1 sg13_lv_pmos w=4u l=1u
xmin2 gate sense source2 source2 sg13_lv_pmos w=4u l=1u
xmload1 mirror mirror switched vss sg13_lv_nmos w=1u l=1u
xmload2 gate mirror switched vss sg13_lv_nmos w=1u l=1u

* dominant pole and a zero near the vbp pole
xrzero gate zero vss rppd w=0.5u l=27u
xcc zero vss cap_cmim w=12.5u l=12.5u

* start-up kick
* The kick edge lifts the amplifier output from ground to about a third of vdd once it has shared with xcc, near
* the driver's operating point, and the amplifier slews only the rest.
* The plate is driven from enb through three inverters, never from the en pin. On a slow en edge the pin moves
* while xmgateoff still holds gate low, so half of the kick was lost into the held node. The chain switches once
* enb has fallen past its own threshold, and its last stage gives a sharp edge whatever the edge on en.
xckick gate kick cap_cmim w=9.5u l=9.5u
xmkp1 kick1 enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmkn1 kick1 enb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmkp2 kick2 kick1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmkn2 kick2 kick1 vss vss sg13_lv_nmos w=0.3u l=0.13u
* last stage sized for the 135 fF plate
xmkp3 kick kick2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmkn3 kick kick2 vss vss sg13_lv_nmos w=1u l=0.13u

* vbp driver and diode, a third of one preamp tail
* The driver's size puts the amplifier output between 0.37 and 0.52 V over the corners.
xmdrive vbp gate switched vss sg13_lv_nmos w=2u l=0.5u
xmdiode vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.2u ng=2

* power-down: gates up, ground return open
xmrefoff pref en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmvbpoff vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmsw switched en vss vss sg13_lv_nmos w=4u l=0.13u
* The reference has its own switch, because the pull-up on pref would otherwise reach the amplifier through the
* shared return and flow backwards through its pair into the held-low output.
xmrefsw refbottom en vss vss sg13_lv_nmos w=1u l=0.13u

* power-down: amplifier output held low
xmenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xmgateoff gate enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* power-down: amplifier sources and ground return held at vss
* With the sources low the input pair is off whatever its gates, so the tails leak into the source pull-down
* and no longer through the pair into the held-low output.
* The return pull-down leaves the 2 um by 0.5 um driver as the one device off (about 26 nA at ff_hot).
xmsourceoff source1 enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xmreturnoff switched enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* wiring
cwpref pref vss 1f
cwsource1 source1 vss 1f
cwsource2 source2 vss 1f
cwmirror mirror vss 1f
cwgate gate vss 1f
cwzero zero vss 1f
cwswitched switched vss 1f
cwrefbottom refbottom vss 1f
cwsense sense vss 1f
cwtap13 tap13 vss 1f
cwvbp vbp vss 1f
cwenb enb vss 1f
cwkick1 kick1 vss 1f
cwkick2 kick2 vss 1f
cwkick kick vss 1f
.ends bias
