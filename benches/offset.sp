Hulmux comparator offset at taps 1 and 15

* supply, references and enable
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 20
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 20
ven enable_source 0 {vdd}
ren enable_source en 100

* clock: one decision at 0.3 ns, read at 3.3 ns once clkl has fallen
* Each transient starts from its own operating point with the new inputs, so nothing needs time to settle
* before the edge. The read comes after the evaluation phase, when the SR stage holds what the latch decided
* in the whole phase, as the register sees it. At ss_cold 100 uV takes 2.0 ns from clkl, and each tenfold
* smaller input about 0.3 ns more.
vclock clock_source 0 pulse(0 {vdd} 0.2375n 125p 125p {0.5/fclk-125p} {1/fclk})
rclock clock_source clk 50

* reference and bias as in the converter
xladder vrefp vrefn en tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 ladder
xbias en tap13 sense vbp vdd 0 bias
* replica preamp as in the converter
xreplica tap8 tap8 vbp en sense sense vdd 0 preamp
xclkgen clk en clkl clkr vdd 0 clkgen

* three encoder gate inputs on q, one on qb
.subckt gate_loads q qb vdd vss
xmpq1 nq1 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnq1 nq1 q vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpq2 nq2 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnq2 nq2 q vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpq3 nq3 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnq3 nq3 q vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpb1 nb1 qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnb1 nb1 qb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends gate_loads

* comparator on tap 1
vinput1 input1_source 0 {vrefn + (vrefp - vrefn)/16}
rinput1 input1_source vin1 50
xpre1 vin1 tap1 vbp en outp1 outn1 vdd 0 preamp
xlatch1 outp1 outn1 clkl q1 qb1 vdd 0 latch
xload1 q1 qb1 vdd 0 gate_loads

* comparator on tap 15
vinput15 input15_source 0 {vrefn + 15*(vrefp - vrefn)/16}
rinput15 input15_source vin15 50
xpre15 vin15 tap15 vbp en outp15 outn15 vdd 0 preamp
xlatch15 outp15 outn15 clkl q15 qb15 vdd 0 latch
xload15 q15 qb15 vdd 0 gate_loads

.save v(q1) v(q15) v(tap1) v(tap15) v(vdd)

* Newton from the zero start never converges on this deck (its nodes go to NaN), so every operating point
* goes straight to gmin stepping instead of first spending 100 iterations on it.
.option noopiter

.control
op
let tap = v(tap1)
set tap1 = "$&tap"
let tap = v(tap15)
set tap15 = "$&tap"
let half = 0.5 * v(vdd)
set half = "$&half"

* bisect both inputs together over +-16 mV in 10 steps, 31 uV at the end
* The step stays at 20 ps through the latch's slow start, because a 100 ps cap moved a threshold by 30 uV.
* search the same sample again over +-0.25 mV about the first result in 4 steps, 31 uV at the end
* No reload happens between the searches, so they must agree within their resolution. A decision taken on
* another sample would move the second result by up to 234 uV, far past the 50 uV that the row allows.
set centre1 = "$tap1"
set centre15 = "$tap15"
set span = 0.016
set steps = 10
set searches = ( first second )
foreach search $searches
  let bound = $centre1 - $span
  set low1 = "$&bound"
  let bound = $centre1 + $span
  set high1 = "$&bound"
  let bound = $centre15 - $span
  set low15 = "$&bound"
  let bound = $centre15 + $span
  set high15 = "$&bound"
  set step = 0
  while $step < $steps
    let middle = ($low1 + $high1) / 2
    set middle1 = "$&middle"
    let middle = ($low15 + $high15) / 2
    set middle15 = "$&middle"
    alter vinput1 dc = $middle1
    alter vinput15 dc = $middle15
    tran 20p 3.3n
    let decision = v(q1)[length(v(q1)) - 1]
    if decision > $half
      set high1 = "$middle1"
    else
      set low1 = "$middle1"
    end
    let decision = v(q15)[length(v(q15)) - 1]
    if decision > $half
      set high15 = "$middle15"
    else
      set low15 = "$middle15"
    end
    destroy all
    let next = $step + 1
    set step = "$&next"
  end
  let threshold = ($low1 + $high1) / 2
  set threshold1_$search = "$&threshold"
  set centre1 = "$&threshold"
  let threshold = ($low15 + $high15) / 2
  set threshold15_$search = "$&threshold"
  set centre15 = "$&threshold"
  set span = 0.00025
  set steps = 4
end

* offsets from the first search, repeat difference the worse of the two comparators
let offset = 1e3 * ($threshold1_first - $tap1)
let offset15 = 1e3 * ($threshold15_first - $tap15)
let repeat = 1e6 * max(abs($threshold1_second - $threshold1_first), abs($threshold15_second - $threshold15_first))
echo "offset_mv = $&offset"
echo "offset_tap15_mv = $&offset15"
echo "offset_repeat_uv = $&repeat"
.endc
.end
