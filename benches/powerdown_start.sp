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

.save v(xdut.vddsw) v(xdut.outp1) v(xdut.outn1) v(xdut.xpre1.tail) v(xdut.outp15) v(xdut.outn15) v(xdut.xpre15.tail)
.save v(xdut.sense) v(xdut.xbias.switched) v(xdut.xbias.source1) v(xdut.xbias.mirror)
.save v(xdut.xclkgen.stack) v(xdut.xlat8.tail) v(xdut.t8) v(xdut.q0) v(xdut.xiso0.mid)
.control
option reltol=1e-3 klu
tran 100p 28n

* levels at the end, in the low phase of the fifth clock period in power-down
let last = length(time) - 1
let vddsw_mv = 1e3 * v(xdut.vddsw)[last]
let outp1_mv = 1e3 * v(xdut.outp1)[last]
let outn1_mv = 1e3 * v(xdut.outn1)[last]
let tail1_mv = 1e3 * v(xdut.xpre1.tail)[last]
let outp15_mv = 1e3 * v(xdut.outp15)[last]
let outn15_mv = 1e3 * v(xdut.outn15)[last]
let tail15_mv = 1e3 * v(xdut.xpre15.tail)[last]
let replica_out_mv = 1e3 * v(xdut.sense)[last]
let bias_return_mv = 1e3 * v(xdut.xbias.switched)[last]
let bias_source_mv = 1e3 * v(xdut.xbias.source1)[last]
let bias_mirror_mv = 1e3 * v(xdut.xbias.mirror)[last]
let clock_stack_mv = 1e3 * v(xdut.xclkgen.stack)[last]
let latch8_tail_mv = 1e3 * v(xdut.xlat8.tail)[last]
let t8_mv = 1e3 * v(xdut.t8)[last]
let q0_mv = 1e3 * v(xdut.q0)[last]
let isolation_stack_mv = 1e3 * v(xdut.xiso0.mid)[last]
echo "vddsw_mv = $&vddsw_mv"
echo "outp1_mv = $&outp1_mv"
echo "outn1_mv = $&outn1_mv"
echo "tail1_mv = $&tail1_mv"
echo "outp15_mv = $&outp15_mv"
echo "outn15_mv = $&outn15_mv"
echo "tail15_mv = $&tail15_mv"
echo "replica_out_mv = $&replica_out_mv"
echo "bias_return_mv = $&bias_return_mv"
echo "bias_source_mv = $&bias_source_mv"
echo "bias_mirror_mv = $&bias_mirror_mv"
echo "clock_stack_mv = $&clock_stack_mv"
echo "latch8_tail_mv = $&latch8_tail_mv"
echo "t8_mv = $&t8_mv"
echo "q0_mv = $&q0_mv"
echo "isolation_stack_mv = $&isolation_stack_mv"
.endc
.end
