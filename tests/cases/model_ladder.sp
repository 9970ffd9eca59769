* Reference ladder, fixed copy for the model's netlist tests

.subckt ladder vrefp vrefn en tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss

* power-down switch at the vrefn end
* 40 um gives 16 to 19 ohm over corners and leaks 8 nA at ff_hot, because its source sits 50 mV above its gate
xsw bottom en vrefn vss sg13_lv_nmos w=40u l=0.13u ng=8

* sixteen equal segments
* 4 um wide for matching, 1.3 um long for about 100 ohm (102 ohm typical)
xr1 bottom tap1 vss rppd w=4u l=1.3u
xr2 tap1 tap2 vss rppd w=4u l=1.3u
xr3 tap2 tap3 vss rppd w=4u l=1.3u
xr4 tap3 tap4 vss rppd w=4u l=1.3u
xr5 tap4 tap5 vss rppd w=4u l=1.3u
xr6 tap5 tap6 vss rppd w=4u l=1.3u
xr7 tap6 tap7 vss rppd w=4u l=1.3u
xr8 tap7 tap8 vss rppd w=4u l=1.3u
xr9 tap8 tap9 vss rppd w=4u l=1.3u
xr10 tap9 tap10 vss rppd w=4u l=1.3u
xr11 tap10 tap11 vss rppd w=4u l=1.3u
xr12 tap11 tap12 vss rppd w=4u l=1.3u
xr13 tap12 tap13 vss rppd w=4u l=1.3u
xr14 tap13 tap14 vss rppd w=4u l=1.3u
xr15 tap14 tap15 vss rppd w=4u l=1.3u
xr16 tap15 vrefp vss rppd w=4u l=1.3u

* tap decoupling
* 0.5 pF each against preamp kickback
xc1 tap1 vss cap_cmim w=18.26u l=18.26u
xc2 tap2 vss cap_cmim w=18.26u l=18.26u
xc3 tap3 vss cap_cmim w=18.26u l=18.26u
xc4 tap4 vss cap_cmim w=18.26u l=18.26u
xc5 tap5 vss cap_cmim w=18.26u l=18.26u
xc6 tap6 vss cap_cmim w=18.26u l=18.26u
xc7 tap7 vss cap_cmim w=18.26u l=18.26u
xc8 tap8 vss cap_cmim w=18.26u l=18.26u
xc9 tap9 vss cap_cmim w=18.26u l=18.26u
xc10 tap10 vss cap_cmim w=18.26u l=18.26u
xc11 tap11 vss cap_cmim w=18.26u l=18.26u
xc12 tap12 vss cap_cmim w=18.26u l=18.26u
xc13 tap13 vss cap_cmim w=18.26u l=18.26u
xc14 tap14 vss cap_cmim w=18.26u l=18.26u
xc15 tap15 vss cap_cmim w=18.26u l=18.26u

* wire load
cw0 bottom vss 1f
.ends ladder
