Hulmux staircase about the model's transition levels

* enabled from the start
ven enable_source 0 {vdd}
ren enable_source en 100

* staircase input through 50 ohm
rinput input_source vin 50

.save v(clk) v(input_source) v(d3) v(d2) v(d1) v(d0)
.tran 100p {agreement_stop} 0 {step_cap}

.control
run
wrdata agreement.dat v(clk) v(input_source) v(d3) v(d2) v(d1) v(d0)
.endc

* the top, its bench sources, the staircase source and its stop time are added by hulmux.blocks
