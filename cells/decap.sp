* Supply decoupling on vdd

.subckt decap vdd vss

* four 2.4 pF cmim plates, 9.6 pF
* cmim rather than MOS gate capacitance, because a gate's tunnelling current would count in power-down.
* They take the charge of a clock edge within picoseconds (0.5 ohm x 9.6 pF is under 5 ps). Behind the bench's
* 0.5 ohm, which has no inductance, the droop is resistive, so they stand for the package inductance that the
* bench leaves out.
xc1 vdd vss cap_cmim w=40u l=40u
xc2 vdd vss cap_cmim w=40u l=40u
xc3 vdd vss cap_cmim w=40u l=40u
xc4 vdd vss cap_cmim w=40u l=40u
.ends decap
