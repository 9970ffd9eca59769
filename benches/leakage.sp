Off-current of one sg13_lv device per um of width

* nmos off, drain at vdd
vdn dn 0 {vdd}
xmn dn 0 0 0 sg13_lv_nmos w=1u l=0.13u

* pmos off, drain at ground
vsp sp 0 {vdd}
xmp 0 sp sp sp sg13_lv_pmos w=1u l=0.13u

* nmos off with its source 50 mV up, as the ladder switch sits
vdl dl 0 0.35
vsl sl 0 0.05
xml dl 0 sl 0 sg13_lv_nmos w=1u l=0.13u

.control
op
let nmos = -i(vdn)*1e9
let pmos = -i(vsp)*1e9
let switch = -i(vdl)*1e9
echo "nmos_off_na_per_um = $&nmos"
echo "pmos_off_na_per_um = $&pmos"
echo "ladder_switch_na_per_um = $&switch"
.endc
.end
