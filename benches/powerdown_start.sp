Hulmux start in power-down

.include cells/hulmux.sp
.include benches/converter.sp

* disabled throughout; the clock is low at the operating point and runs from 5 ns
ven enable_source 0 0
ren enable_source en 100

* input held at a set level
.param vin_level=0
vinput input_source 0 {vin_level}
rinput input_source vin 50

* The nets inside preamp, bias, clkgen, latch and the isolation gate must carry labels on metal once their
* cells are drawn, because an extraction names an unlabelled net by number and these reads then stop.
.save v(vdd) v(xdut.vddsw) v(xdut.outp1) v(xdut.outn1) v(xdut.xpre1.tail) v(xdut.outp15) v(xdut.outn15) v(xdut.xpre15.tail)
.save v(xdut.sense) v(xdut.xbias.switched) v(xdut.xbias.source1) v(xdut.xbias.mirror)
.save v(xdut.xclkgen.stack) v(xdut.xlat8.tail) v(xdut.t8) v(xdut.q0) v(xdut.xiso0.mid)
.tran 100p 28n 0 {step_cap}
.control
run

* levels at the end, in the low phase of the fifth clock period in power-down
let last = length(time) - 1
let vddsw_mv = 1e3 * v(xdut.vddsw)[last]
echo "vddsw_mv = $&vddsw_mv"

* distance of each node from the rail it rests at, vdd for the isolation stack and vss for the rest
let outp1_from_rail_mv = 1e3 * abs(v(xdut.outp1)[last])
let outn1_from_rail_mv = 1e3 * abs(v(xdut.outn1)[last])
let tail1_from_rail_mv = 1e3 * abs(v(xdut.xpre1.tail)[last])
let outp15_from_rail_mv = 1e3 * abs(v(xdut.outp15)[last])
let outn15_from_rail_mv = 1e3 * abs(v(xdut.outn15)[last])
let tail15_from_rail_mv = 1e3 * abs(v(xdut.xpre15.tail)[last])
let replica_out_from_rail_mv = 1e3 * abs(v(xdut.sense)[last])
let bias_return_from_rail_mv = 1e3 * abs(v(xdut.xbias.switched)[last])
let bias_source_from_rail_mv = 1e3 * abs(v(xdut.xbias.source1)[last])
let bias_mirror_from_rail_mv = 1e3 * abs(v(xdut.xbias.mirror)[last])
let clock_stack_from_rail_mv = 1e3 * abs(v(xdut.xclkgen.stack)[last])
let latch8_tail_from_rail_mv = 1e3 * abs(v(xdut.xlat8.tail)[last])
let t8_from_rail_mv = 1e3 * abs(v(xdut.t8)[last])
let q0_from_rail_mv = 1e3 * abs(v(xdut.q0)[last])
let isolation_stack_from_rail_mv = 1e3 * abs(v(vdd)[last] - v(xdut.xiso0.mid)[last])
echo "outp1_from_rail_mv = $&outp1_from_rail_mv"
echo "outn1_from_rail_mv = $&outn1_from_rail_mv"
echo "tail1_from_rail_mv = $&tail1_from_rail_mv"
echo "outp15_from_rail_mv = $&outp15_from_rail_mv"
echo "outn15_from_rail_mv = $&outn15_from_rail_mv"
echo "tail15_from_rail_mv = $&tail15_from_rail_mv"
echo "replica_out_from_rail_mv = $&replica_out_from_rail_mv"
echo "bias_return_from_rail_mv = $&bias_return_from_rail_mv"
echo "bias_source_from_rail_mv = $&bias_source_from_rail_mv"
echo "bias_mirror_from_rail_mv = $&bias_mirror_from_rail_mv"
echo "clock_stack_from_rail_mv = $&clock_stack_from_rail_mv"
echo "latch8_tail_from_rail_mv = $&latch8_tail_from_rail_mv"
echo "t8_from_rail_mv = $&t8_from_rail_mv"
echo "q0_from_rail_mv = $&q0_from_rail_mv"
echo "isolation_stack_from_rail_mv = $&isolation_stack_from_rail_mv"
.endc
.end
