Hulmux active power, full-scale sine

.include cells/hulmux.sp
.include benches/converter.sp

ven enable_source 0 {vdd}
ren enable_source en 100

* 90.625 MHz, 29 cycles in 64 samples
vinput input_source 0 sin({0.5*(vrefp + vrefn)} {0.5*(vrefp - vrefn)} 90.625meg)
rinput input_source vin 50

.save v(clk) v(vdd) i(vsupply) v(vrefp) i(vrefp_source) v(vrefn) i(vrefn_source)

* supply currents by block: the switched rail's header, the 15 preamp tails and the bias loop's branches
.save @n.xdut.xrail.xmhead.nsg13_lv_pmos[ids]
.save @n.xdut.xpre1.xmtail.nsg13_lv_pmos[ids] @n.xdut.xpre2.xmtail.nsg13_lv_pmos[ids] @n.xdut.xpre3.xmtail.nsg13_lv_pmos[ids] @n.xdut.xpre4.xmtail.nsg13_lv_pmos[ids] @n.xdut.xpre5.xmtail.nsg13_lv_pmos[ids] @n.xdut.xpre6.xmtail.nsg13_lv_pmos[ids] @n.xdut.xpre7.xmtail.nsg13_lv_pmos[ids] @n.xdut.xpre8.xmtail.nsg13_lv_pmos[ids] @n.xdut.xpre9.xmtail.nsg13_lv_pmos[ids] @n.xdut.xpre10.xmtail.nsg13_lv_pmos[ids] @n.xdut.xpre11.xmtail.nsg13_lv_pmos[ids] @n.xdut.xpre12.xmtail.nsg13_lv_pmos[ids] @n.xdut.xpre13.xmtail.nsg13_lv_pmos[ids] @n.xdut.xpre14.xmtail.nsg13_lv_pmos[ids] @n.xdut.xpre15.xmtail.nsg13_lv_pmos[ids]
.save @n.xdut.xbias.xmref.nsg13_lv_pmos[ids] @n.xdut.xbias.xmtail1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmtail2.nsg13_lv_pmos[ids] @n.xdut.xbias.xmdiode.nsg13_lv_pmos[ids] @n.xdut.xreplica.xmtail.nsg13_lv_pmos[ids]
.control
* a 100 ps step cap, because a 1 ns cap between clock edges moved the power by 0.5 %
tran 100p 345n
let i_rail = @n.xdut.xrail.xmhead.nsg13_lv_pmos[ids]
let i_preamps = @n.xdut.xpre1.xmtail.nsg13_lv_pmos[ids] + @n.xdut.xpre2.xmtail.nsg13_lv_pmos[ids] + @n.xdut.xpre3.xmtail.nsg13_lv_pmos[ids] + @n.xdut.xpre4.xmtail.nsg13_lv_pmos[ids] + @n.xdut.xpre5.xmtail.nsg13_lv_pmos[ids] + @n.xdut.xpre6.xmtail.nsg13_lv_pmos[ids] + @n.xdut.xpre7.xmtail.nsg13_lv_pmos[ids] + @n.xdut.xpre8.xmtail.nsg13_lv_pmos[ids] + @n.xdut.xpre9.xmtail.nsg13_lv_pmos[ids] + @n.xdut.xpre10.xmtail.nsg13_lv_pmos[ids] + @n.xdut.xpre11.xmtail.nsg13_lv_pmos[ids] + @n.xdut.xpre12.xmtail.nsg13_lv_pmos[ids] + @n.xdut.xpre13.xmtail.nsg13_lv_pmos[ids] + @n.xdut.xpre14.xmtail.nsg13_lv_pmos[ids] + @n.xdut.xpre15.xmtail.nsg13_lv_pmos[ids]
let i_bias = @n.xdut.xbias.xmref.nsg13_lv_pmos[ids] + @n.xdut.xbias.xmtail1.nsg13_lv_pmos[ids] + @n.xdut.xbias.xmtail2.nsg13_lv_pmos[ids] + @n.xdut.xbias.xmdiode.nsg13_lv_pmos[ids] + @n.xdut.xreplica.xmtail.nsg13_lv_pmos[ids]
wrdata power.dat v(clk) v(vdd) i(vsupply) v(vrefp) i(vrefp_source) v(vrefn) i(vrefn_source) i_rail i_preamps i_bias
.endc
.end
