Preamplifier gain, bandwidth and drain margin at taps 1 and 15

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vrefp_src vrefp_in 0 {vrefp}
rrefp vrefp_in vrefp 20
vrefn_src vrefn_in 0 {vrefn}
rrefn vrefn_in vrefn 20
vground vss 0 0

* en held high for the AC run
ven en_in 0 {vdd}
ren en_in en 100

* latch clock held low
vclk clk_in 0 0
rclk clk_in clk 50

* ladder and bias
xladder vrefp vrefn en tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder
xbias en tap13 sense vbp vdd vss bias
* replica preamp as in the converter
xreplica tap8 tap8 vbp en sense sense vdd vss preamp

* preamps under test, each with its own input source, supply feed and latch
vin1 vin1_src 0 dc 0.06875 ac 1
rin1 vin1_src vin1 50
vfeed1 vdd vdd_pre1 0
xpre1 vin1 tap1 vbp en outp1 outn1 vdd_pre1 vss preamp
xlat1 outp1 outn1 clk q1 qb1 vdd vss latch

vin15 vin15_src 0 dc 0.33125 ac 0
rin15 vin15_src vin15 50
vfeed15 vdd vdd_pre15 0
xpre15 vin15 tap15 vbp en outp15 outn15 vdd_pre15 vss preamp
xlat15 outp15 outn15 clk q15 qb15 vdd vss latch

* schematic copies of the two preamps under test, for the input pair's drain margin
* preamp_schematic is cells/preamp.sp under another name, which hulmux.blocks writes into the run folder, so
* that the copy stays the schematic when the preamp is simulated from its extraction. Each copy and its latch
* sit on buffered copies of their instance's nodes, so that they load nothing that the preamp under test sees.
.include preamp_schematic.sp
ecopy_vdd copy_vdd 0 vdd 0 1
ecopy_vbp copy_vbp 0 vbp 0 1
ecopy_in1 copy_in1 0 vin1 0 1
ecopy_tap1 copy_tap1 0 tap1 0 1
xcopy1 copy_in1 copy_tap1 copy_vbp en copy_outp1 copy_outn1 copy_vdd vss preamp_schematic
xcopy_lat1 copy_outp1 copy_outn1 clk copy_q1 copy_qb1 copy_vdd vss latch
ecopy_in15 copy_in15 0 vin15 0 1
ecopy_tap15 copy_tap15 0 tap15 0 1
xcopy15 copy_in15 copy_tap15 copy_vbp en copy_outp15 copy_outn15 copy_vdd vss preamp_schematic
xcopy_lat15 copy_outp15 copy_outn15 clk copy_q15 copy_qb15 copy_vdd vss latch

* the other thirteen tails on vbp; their outputs need no latch because only vbp matters here
vmid mid_src 0 {(vrefp+vrefn)/2}
rmid mid_src mid 50
xpre2 mid tap2 vbp en outp2 outn2 vdd vss preamp
xpre3 mid tap3 vbp en outp3 outn3 vdd vss preamp
xpre4 mid tap4 vbp en outp4 outn4 vdd vss preamp
xpre5 mid tap5 vbp en outp5 outn5 vdd vss preamp
xpre6 mid tap6 vbp en outp6 outn6 vdd vss preamp
xpre7 mid tap7 vbp en outp7 outn7 vdd vss preamp
xpre8 mid tap8 vbp en outp8 outn8 vdd vss preamp
xpre9 mid tap9 vbp en outp9 outn9 vdd vss preamp
xpre10 mid tap10 vbp en outp10 outn10 vdd vss preamp
xpre11 mid tap11 vbp en outp11 outn11 vdd vss preamp
xpre12 mid tap12 vbp en outp12 outn12 vdd vss preamp
xpre13 mid tap13 vbp en outp13 outn13 vdd vss preamp
xpre14 mid tap14 vbp en outp14 outn14 vdd vss preamp

* start the latches in a held state rather than at their metastable point
.nodeset v(q1)=0 v(q15)=0 v(copy_q1)=0 v(copy_q15)=0

.save v(tap1) v(tap15) v(vin1) v(vin15) v(outp1) v(outn1) v(outp15) v(outn15) v(vbp)
.save @n.xcopy1.xmin1.nsg13_lv_pmos[vsat] @n.xcopy1.xmin2.nsg13_lv_pmos[vsat]
.save @n.xcopy15.xmin1.nsg13_lv_pmos[vsat] @n.xcopy15.xmin2.nsg13_lv_pmos[vsat]
.save i(vfeed1) i(vfeed15)

.control
* move each input onto its tap
op
let tap1_v = v(tap1)
let tap15_v = v(tap15)
alter vin1 dc = $&tap1_v
alter vin15 dc = $&tap15_v

* drain margin: source-drain voltage above saturation, from the model's own vdss in the schematic copies
op
set dc_plot = $curplot
let margin1 = 1e3*min(@n.xcopy1.xmin1.nsg13_lv_pmos[vsat], @n.xcopy1.xmin2.nsg13_lv_pmos[vsat])
let margin15 = 1e3*min(@n.xcopy15.xmin1.nsg13_lv_pmos[vsat], @n.xcopy15.xmin2.nsg13_lv_pmos[vsat])
let current1 = 1e6*i(vfeed1)
let current15 = 1e6*i(vfeed15)
let load1 = 1e3*(v(outp1)+v(outn1))/2
let load15 = 1e3*(v(outp15)+v(outn15))/2
let vbp_v = v(vbp)

* tap 1 stimulus
ac dec 40 1e6 1e11
set tap1_plot = $curplot
let response = (v(outp1)-v(outn1))/(v(vin1)-v(tap1))
let h = mag(response)
let f = real(frequency)

* gain at 1 MHz and the first -3 dB point; a missing point stays at -1
* The gain keeps its sign, so a preamp that inverts reads negative.
let gain = real(response[0])
let bw = -1
let n = length(f)
let k = 1
while k < n
  if bw < 0
    if h[k] < h[0]/sqrt(2)
      let frac = (h[k-1] - h[0]/sqrt(2))/(h[k-1] - h[k])
      let bw = exp(ln(f[k-1]) + frac*(ln(f[k])-ln(f[k-1])))/1e6
    end
  end
  let k = k + 1
end

* tap 15 stimulus
alter vin1 acmag = 0
alter vin15 acmag = 1
ac dec 40 1e6 1e11
set tap15_plot = $curplot
let response = (v(outp15)-v(outn15))/(v(vin15)-v(tap15))
let h = mag(response)
let f = real(frequency)

* same measurement on tap 15
let gain = real(response[0])
let bw = -1
let n = length(f)
let k = 1
while k < n
  if bw < 0
    if h[k] < h[0]/sqrt(2)
      let frac = (h[k-1] - h[0]/sqrt(2))/(h[k-1] - h[k])
      let bw = exp(ln(f[k-1]) + frac*(ln(f[k])-ln(f[k-1])))/1e6
    end
  end
  let k = k + 1
end

* worst of the two taps; a missing -3 dB point keeps the minimum at -1
let gain_min = min({$tap1_plot}.gain, {$tap15_plot}.gain)
let bw_min = min({$tap1_plot}.bw, {$tap15_plot}.bw)
let margin_min = min({$dc_plot}.margin1, {$dc_plot}.margin15)

* report
let vbp_v = {$dc_plot}.vbp_v
let preamp_current_ua_tap1 = {$dc_plot}.current1
let preamp_current_ua_tap15 = {$dc_plot}.current15
let load_mv_tap1 = {$dc_plot}.load1
let load_mv_tap15 = {$dc_plot}.load15
let gain_tap1 = {$tap1_plot}.gain
let gain_tap15 = {$tap15_plot}.gain
let bandwidth_mhz_tap1 = {$tap1_plot}.bw
let bandwidth_mhz_tap15 = {$tap15_plot}.bw
let drain_margin_mv_tap1 = {$dc_plot}.margin1
let drain_margin_mv_tap15 = {$dc_plot}.margin15
echo "vbp_v = $&vbp_v"
echo "preamp_current_ua_tap1 = $&preamp_current_ua_tap1"
echo "preamp_current_ua_tap15 = $&preamp_current_ua_tap15"
echo "load_mv_tap1 = $&load_mv_tap1"
echo "load_mv_tap15 = $&load_mv_tap15"
echo "gain_tap1 = $&gain_tap1"
echo "gain_tap15 = $&gain_tap15"
echo "bandwidth_mhz_tap1 = $&bandwidth_mhz_tap1"
echo "bandwidth_mhz_tap15 = $&bandwidth_mhz_tap15"
echo "drain_margin_mv_tap1 = $&drain_margin_mv_tap1"
echo "drain_margin_mv_tap15 = $&drain_margin_mv_tap15"
echo "gain_min = $&gain_min"
echo "bandwidth_mhz_min = $&bw_min"
echo "drain_margin_mv_min = $&margin_min"
.endc
.end
