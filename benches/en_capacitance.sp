Hulmux enable input capacitance

.include cells/hulmux.sp

* one converter asleep and one enabled, with held references, input and clock
vsupply supply 0 {vdd}
rsupply_asleep supply vdd_asleep 0.5
rsupply_enabled supply vdd_enabled 0.5
vrefp_source vrefp 0 {vrefp}
vrefn_source vrefn 0 {vrefn}
vclock clk 0 0
vinput vin 0 {0.5*(vrefp + vrefn)}
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cvalid valid 0 20f
ce3 e3 0 20f
ce2 e2 0 20f
ce1 e1 0 20f
ce0 e0 0 20f
cevalid evalid 0 20f

* en of each driven by a small-signal source
ven_asleep en_asleep 0 dc 0 ac 1
ven_enabled en_enabled 0 dc {vdd} ac 1
xasleep vin vrefp vrefn clk en_asleep d3 d2 d1 d0 valid vdd_asleep 0 hulmux
xenabled vin vrefp vrefn clk en_enabled e3 e2 e1 e0 evalid vdd_enabled 0 hulmux

.control
* capacitance from the current into en at 10 MHz
ac lin 1 10meg 10meg
let asleep_ff = -imag(i(ven_asleep)) / (2*pi*10e6) * 1e15
let enabled_ff = -imag(i(ven_enabled)) / (2*pi*10e6) * 1e15
echo "asleep_ff = $&asleep_ff"
echo "enabled_ff = $&enabled_ff"
.endc
.end
