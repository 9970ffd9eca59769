Hulmux model blocks: ladder taps, preamp gain, pole and noise

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 20
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 20
ven enable_source 0 {vdd}
ren enable_source en 100

* latch clock held low, so each latch is a preamp load in reset
vclock clock_source 0 0
rclock clock_source clk 50

* ladder and bias
xladder vrefp vrefn en tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 ladder
xbias en tap13 sense vbp vdd 0 bias
* replica preamp as in the converter
xreplica tap8 tap8 vbp en sense sense vdd 0 preamp

* preamps on taps 1 and 15 into their latches
vinput1 input1_source 0 dc {vrefn + (vrefp - vrefn)/16} ac 1
rinput1 input1_source vin1 50
xpre1 vin1 tap1 vbp en outp1 outn1 vdd 0 preamp
xlatch1 outp1 outn1 clk q1 qb1 vdd 0 latch

vinput15 input15_source 0 dc {vrefn + 15*(vrefp - vrefn)/16} ac 0
rinput15 input15_source vin15 50
xpre15 vin15 tap15 vbp en outp15 outn15 vdd 0 preamp
xlatch15 outp15 outn15 clk q15 qb15 vdd 0 latch

* the other thirteen tails on vbp
vmiddle middle_source 0 {(vrefp + vrefn)/2}
rmiddle middle_source middle 50
xpre2 middle tap2 vbp en outp2 outn2 vdd 0 preamp
xpre3 middle tap3 vbp en outp3 outn3 vdd 0 preamp
xpre4 middle tap4 vbp en outp4 outn4 vdd 0 preamp
xpre5 middle tap5 vbp en outp5 outn5 vdd 0 preamp
xpre6 middle tap6 vbp en outp6 outn6 vdd 0 preamp
xpre7 middle tap7 vbp en outp7 outn7 vdd 0 preamp
xpre8 middle tap8 vbp en outp8 outn8 vdd 0 preamp
xpre9 middle tap9 vbp en outp9 outn9 vdd 0 preamp
xpre10 middle tap10 vbp en outp10 outn10 vdd 0 preamp
xpre11 middle tap11 vbp en outp11 outn11 vdd 0 preamp
xpre12 middle tap12 vbp en outp12 outn12 vdd 0 preamp
xpre13 middle tap13 vbp en outp13 outn13 vdd 0 preamp
xpre14 middle tap14 vbp en outp14 outn14 vdd 0 preamp

.nodeset v(q1)=0 v(q15)=0

.control
set num_threads=1

* ladder taps, each input then moved onto its tap
op
echo "ladder_top_v = $&v(vrefp)"
echo "tap1_v = $&v(tap1)"
echo "tap2_v = $&v(tap2)"
echo "tap3_v = $&v(tap3)"
echo "tap4_v = $&v(tap4)"
echo "tap5_v = $&v(tap5)"
echo "tap6_v = $&v(tap6)"
echo "tap7_v = $&v(tap7)"
echo "tap8_v = $&v(tap8)"
echo "tap9_v = $&v(tap9)"
echo "tap10_v = $&v(tap10)"
echo "tap11_v = $&v(tap11)"
echo "tap12_v = $&v(tap12)"
echo "tap13_v = $&v(tap13)"
echo "tap14_v = $&v(tap14)"
echo "tap15_v = $&v(tap15)"
let tap = v(tap1)
alter vinput1 dc = $&tap
let tap = v(tap15)
alter vinput15 dc = $&tap

* gain at 1 MHz and -3 dB pole, tap 1 then tap 15
foreach side 1 15
  if $side = 15
    alter vinput1 acmag = 0
    alter vinput15 acmag = 1
  end
  ac dec 40 1e6 1e11
  let response = (v(outp{$side}) - v(outn{$side})) / (v(vin{$side}) - v(tap{$side}))
  let magnitude = mag(response)
  let frequency_hz = real(frequency)
  let gain = real(response[0])
  let pole = -1
  let count = length(frequency_hz)
  let point = 1
  while point < count
    if pole < 0
      if magnitude[point] < magnitude[0] / sqrt(2)
        let fraction = (magnitude[point - 1] - magnitude[0] / sqrt(2)) / (magnitude[point - 1] - magnitude[point])
        let pole = exp(ln(frequency_hz[point - 1]) + fraction * (ln(frequency_hz[point]) - ln(frequency_hz[point - 1])))
      end
    end
    let point = point + 1
  end
  echo "gain_tap$side = $&gain"
  echo "pole_hz_tap$side = $&pole"
end

* output noise of each preamp into its latch, 1 MHz to 100 GHz
* The band starts at 1 MHz because slower noise moves the threshold between frames like an offset.
foreach side 1 15
  noise v(outp{$side}, outn{$side}) vinput{$side} dec 20 1e6 1e11
  echo "output_noise_v_tap$side = $&onoise_total"
  destroy all
end
.endc
.end
