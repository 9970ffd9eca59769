Replica-bias loop gain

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

* converter input at mid-scale
vin vin_src 0 {(vrefp+vrefn)/2}
rin vin_src vin 50

* ladder
xladder vrefp vrefn en tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder

* bias loop as in the converter, with a probe between the replica output and the loop amplifier
xbias en tap13 amp_in vbp vdd vss bias
xreplica tap8 tap8 vbp en replica replica vdd vss preamp

* idle copy of the loop, held in power-down, to show vbp at vdd
xidle vss tap13 idle_sense vbp_idle vdd vss bias
xidle_replica tap8 tap8 vbp_idle vss idle_sense idle_sense vdd vss preamp

* Tian probe: series voltage injection and shunt current injection at the replica output
vprobe replica amp_in dc 0 ac 1
iprobe 0 replica dc 0 ac 0

* the fifteen preamp tails on vbp
xpre1 vin tap1 vbp en outp1 outn1 vdd vss preamp
xpre2 vin tap2 vbp en outp2 outn2 vdd vss preamp
xpre3 vin tap3 vbp en outp3 outn3 vdd vss preamp
xpre4 vin tap4 vbp en outp4 outn4 vdd vss preamp
xpre5 vin tap5 vbp en outp5 outn5 vdd vss preamp
xpre6 vin tap6 vbp en outp6 outn6 vdd vss preamp
xpre7 vin tap7 vbp en outp7 outn7 vdd vss preamp
xpre8 vin tap8 vbp en outp8 outn8 vdd vss preamp
xpre9 vin tap9 vbp en outp9 outn9 vdd vss preamp
xpre10 vin tap10 vbp en outp10 outn10 vdd vss preamp
xpre11 vin tap11 vbp en outp11 outn11 vdd vss preamp
xpre12 vin tap12 vbp en outp12 outn12 vdd vss preamp
xpre13 vin tap13 vbp en outp13 outn13 vdd vss preamp
xpre14 vin tap14 vbp en outp14 outn14 vdd vss preamp
xpre15 vin tap15 vbp en outp15 outn15 vdd vss preamp

.save v(replica) v(amp_in) v(vbp) v(vbp_idle) v(tap13) i(vprobe)

.control
* operating point with the loop closed
op
let sense_v = v(replica)
let tap13_v = v(tap13)
let vbp_v = v(vbp)
let idle_v = v(vbp_idle)
echo "replica_cm_v = $&sense_v"
echo "tap13_v = $&tap13_v"
echo "vbp_v = $&vbp_v"
echo "vbp_powerdown_v = $&idle_v"

* run 1: voltage injection
ac dec 40 1e3 1e10
set voltage_plot = $curplot
let vx1 = v(replica)
let ix1 = i(vprobe)

* run 2: current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1e3 1e10
let vx2 = v(replica)
let ix2 = i(vprobe)

* loop gain by Tian's formula
let loop = -1/(1-1/(2*({$voltage_plot}.ix1*vx2 - {$voltage_plot}.vx1*ix2) + {$voltage_plot}.vx1 + ix2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let freq = real(frequency)

* first unity-gain crossing, interpolated; stays at -999 if there is none
let pm = -999
let ugf = -999
let n = length(loop_db)
let k = 1
let found = 0
while k < n
  if found = 0
    if loop_db[k-1] >= 0
      if loop_db[k] < 0
        let frac = loop_db[k-1]/(loop_db[k-1]-loop_db[k])
        let ugf = exp(ln(freq[k-1]) + frac*(ln(freq[k])-ln(freq[k-1])))/1e6
        let pm = 180 + loop_deg[k-1] + frac*(loop_deg[k]-loop_deg[k-1])
        let found = 1
      end
    end
  end
  let k = k + 1
end

* a loop that starts near 180 degrees is positive feedback, so no margin is printed
let dc_deg = loop_deg[0]
if abs(dc_deg) > 90
  let pm = -999
  echo "error: loop phase at 1 kHz is $&dc_deg degrees"
end
if found = 0
  echo "error: loop gain never crosses 0 dB"
end

let dc_db = loop_db[0]
echo "loop_gain_db = $&dc_db"
echo "unity_gain_mhz = $&ugf"
echo "phase_margin_deg = $&pm"
.endc
.end
