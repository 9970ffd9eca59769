Hulmux comparator offset at the tap-1 common mode

* supply, references and enable
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 20
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 20
ven enable_source 0 {vdd}
ren enable_source en 100

* clock: one decision at 2.5 ns, read before the clock falls
vclock clock_source 0 pulse(0 {vdd} 2.4375n 125p 125p {0.5/fclk-125p} {1/fclk})
rclock clock_source clk 50

* reference and bias as in the converter
xladder vrefp vrefn en tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 ladder
xbias en tap8 tap13 vbp vdd 0 bias
xclkgen clk en clkl clkr vdd 0 clkgen

* comparator under test
vinput input_source 0 {vrefn + (vrefp - vrefn)/16}
rinput input_source vin 50
xpre vin tap1 vbp en outp outn vdd 0 preamp
xlatch outp outn clkl q qb vdd 0 latch

* three encoder gate inputs on each latch output
xmpq1 nq1 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnq1 nq1 q 0 0 sg13_lv_nmos w=0.15u l=0.13u
xmpq2 nq2 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnq2 nq2 q 0 0 sg13_lv_nmos w=0.15u l=0.13u
xmpq3 nq3 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnq3 nq3 q 0 0 sg13_lv_nmos w=0.15u l=0.13u
xmpb1 nb1 qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnb1 nb1 qb 0 0 sg13_lv_nmos w=0.15u l=0.13u

.save v(q) v(tap1) v(vdd)
.control
op
let tap = v(tap1)
let half = 0.5 * v(vdd)
set tap = "$&tap"
set half = "$&half"

* bisect the input twice over +-20 mV, stepping the source without a reload, so both searches see one sample
set searches = ( first second )
foreach search $searches
  let bound = $tap - 0.02
  set low = "$&bound"
  let bound = $tap + 0.02
  set high = "$&bound"
  repeat 11
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter vinput dc = $middle
    tran 20p 4.8n
    let decision = v(q)[length(v(q)) - 1]
    if decision > $half
      set high = "$middle"
    else
      set low = "$middle"
    end
    destroy all
  end
  let threshold = ($low + $high) / 2
  set threshold_$search = "$&threshold"
end

let offset = 1e3 * ($threshold_first - $tap)
let repeat = 1e6 * abs($threshold_second - $threshold_first)
echo "offset_mv = $&offset"
echo "offset_repeat_uv = $&repeat"
.endc
.end
