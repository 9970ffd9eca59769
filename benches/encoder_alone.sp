Encoder alone testbench

.include cells/outreg.sp

* one latch's NOR SR output stage with its set and clear buffers
* The devices and wiring copy the latch cell and must follow it. setb and clearb stand for the
* latch's posb and negb, which pulse low while a decision is held.
.subckt latch_output setb clearb q qb vdd vss
rsetb setb setb_in 100
rclearb clearb clearb_in 100
xmbp2 set setb_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmbn2 set setb_in vss vss sg13_lv_nmos w=0.3u l=0.13u
xmbp4 clear clearb_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmbn4 clear clearb_in vss vss sg13_lv_nmos w=0.3u l=0.13u
xmqbp1 qbm set vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmqbp2 qb q qbm vdd sg13_lv_pmos w=1.5u l=0.13u
xmqbn1 qb set vss vss sg13_lv_nmos w=0.6u l=0.13u
xmqbn2 qb q vss vss sg13_lv_nmos w=0.6u l=0.13u
xmqp1 qm clear vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmqp2 q qb qm vdd sg13_lv_pmos w=1.5u l=0.13u
xmqn1 q clear vss vss sg13_lv_nmos w=0.6u l=0.13u
xmqn2 q qb vss vss sg13_lv_nmos w=0.6u l=0.13u
cwq q vss 5f
cwqb qb vss 5f
cwset set vss 1f
cwclear clear vss 1f
cwqm qm vss 1f
cwqbm qbm vss 1f
.ends latch_output

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* register clock: rises with each decision and frames each step, high while the encoder settles
vclock clocksource 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
rclock clocksource clk 50

* decisions every 5 ns: codes 0, 15, 0, 7, 8, 7, 3, 4, 3, 11, 12, 11, 1, 2, 1
* line k is set while the code is k or more, and cleared otherwise; the first clear starts at 0
* so that every latch has a defined state at the operating point
vsetb1 setb1 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 9.5n 0 9.6n {vdd} 17.1n {vdd} 17.2n 0 19.5n 0 19.6n {vdd} 22.1n {vdd} 22.2n 0 24.5n 0 24.6n {vdd} 27.1n {vdd} 27.2n 0 29.5n 0 29.6n {vdd} 32.1n {vdd} 32.2n 0 34.5n 0 34.6n {vdd} 37.1n {vdd} 37.2n 0 39.5n 0 39.6n {vdd} 42.1n {vdd} 42.2n 0 44.5n 0 44.6n {vdd} 47.1n {vdd} 47.2n 0 49.5n 0 49.6n {vdd} 52.1n {vdd} 52.2n 0 54.5n 0 54.6n {vdd} 57.1n {vdd} 57.2n 0 59.5n 0 59.6n {vdd} 62.1n {vdd} 62.2n 0 64.5n 0 64.6n {vdd} 67.1n {vdd} 67.2n 0 69.5n 0 69.6n {vdd} 72.1n {vdd} 72.2n 0 74.5n 0 74.6n {vdd})
vclearb1 clearb1 0 pwl(0 0 4.5n 0 4.6n {vdd} 12.1n {vdd} 12.2n 0 14.5n 0 14.6n {vdd})
xline1 setb1 clearb1 t1 qb1 vdd 0 latch_output

vsetb2 setb2 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 9.5n 0 9.6n {vdd} 17.1n {vdd} 17.2n 0 19.5n 0 19.6n {vdd} 22.1n {vdd} 22.2n 0 24.5n 0 24.6n {vdd} 27.1n {vdd} 27.2n 0 29.5n 0 29.6n {vdd} 32.1n {vdd} 32.2n 0 34.5n 0 34.6n {vdd} 37.1n {vdd} 37.2n 0 39.5n 0 39.6n {vdd} 42.1n {vdd} 42.2n 0 44.5n 0 44.6n {vdd} 47.1n {vdd} 47.2n 0 49.5n 0 49.6n {vdd} 52.1n {vdd} 52.2n 0 54.5n 0 54.6n {vdd} 57.1n {vdd} 57.2n 0 59.5n 0 59.6n {vdd} 67.1n {vdd} 67.2n 0 69.5n 0 69.6n {vdd})
vclearb2 clearb2 0 pwl(0 0 4.5n 0 4.6n {vdd} 12.1n {vdd} 12.2n 0 14.5n 0 14.6n {vdd} 62.1n {vdd} 62.2n 0 64.5n 0 64.6n {vdd} 72.1n {vdd} 72.2n 0 74.5n 0 74.6n {vdd})
xline2 setb2 clearb2 t2 qb2 vdd 0 latch_output

vsetb3 setb3 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 9.5n 0 9.6n {vdd} 17.1n {vdd} 17.2n 0 19.5n 0 19.6n {vdd} 22.1n {vdd} 22.2n 0 24.5n 0 24.6n {vdd} 27.1n {vdd} 27.2n 0 29.5n 0 29.6n {vdd} 32.1n {vdd} 32.2n 0 34.5n 0 34.6n {vdd} 37.1n {vdd} 37.2n 0 39.5n 0 39.6n {vdd} 42.1n {vdd} 42.2n 0 44.5n 0 44.6n {vdd} 47.1n {vdd} 47.2n 0 49.5n 0 49.6n {vdd} 52.1n {vdd} 52.2n 0 54.5n 0 54.6n {vdd} 57.1n {vdd} 57.2n 0 59.5n 0 59.6n {vdd})
vclearb3 clearb3 0 pwl(0 0 4.5n 0 4.6n {vdd} 12.1n {vdd} 12.2n 0 14.5n 0 14.6n {vdd} 62.1n {vdd} 62.2n 0 64.5n 0 64.6n {vdd} 67.1n {vdd} 67.2n 0 69.5n 0 69.6n {vdd} 72.1n {vdd} 72.2n 0 74.5n 0 74.6n {vdd})
xline3 setb3 clearb3 t3 qb3 vdd 0 latch_output

vsetb4 setb4 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 9.5n 0 9.6n {vdd} 17.1n {vdd} 17.2n 0 19.5n 0 19.6n {vdd} 22.1n {vdd} 22.2n 0 24.5n 0 24.6n {vdd} 27.1n {vdd} 27.2n 0 29.5n 0 29.6n {vdd} 37.1n {vdd} 37.2n 0 39.5n 0 39.6n {vdd} 47.1n {vdd} 47.2n 0 49.5n 0 49.6n {vdd} 52.1n {vdd} 52.2n 0 54.5n 0 54.6n {vdd} 57.1n {vdd} 57.2n 0 59.5n 0 59.6n {vdd})
vclearb4 clearb4 0 pwl(0 0 4.5n 0 4.6n {vdd} 12.1n {vdd} 12.2n 0 14.5n 0 14.6n {vdd} 32.1n {vdd} 32.2n 0 34.5n 0 34.6n {vdd} 42.1n {vdd} 42.2n 0 44.5n 0 44.6n {vdd} 62.1n {vdd} 62.2n 0 64.5n 0 64.6n {vdd} 67.1n {vdd} 67.2n 0 69.5n 0 69.6n {vdd} 72.1n {vdd} 72.2n 0 74.5n 0 74.6n {vdd})
xline4 setb4 clearb4 t4 tb4 vdd 0 latch_output

vsetb5 setb5 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 9.5n 0 9.6n {vdd} 17.1n {vdd} 17.2n 0 19.5n 0 19.6n {vdd} 22.1n {vdd} 22.2n 0 24.5n 0 24.6n {vdd} 27.1n {vdd} 27.2n 0 29.5n 0 29.6n {vdd} 47.1n {vdd} 47.2n 0 49.5n 0 49.6n {vdd} 52.1n {vdd} 52.2n 0 54.5n 0 54.6n {vdd} 57.1n {vdd} 57.2n 0 59.5n 0 59.6n {vdd})
vclearb5 clearb5 0 pwl(0 0 4.5n 0 4.6n {vdd} 12.1n {vdd} 12.2n 0 14.5n 0 14.6n {vdd} 32.1n {vdd} 32.2n 0 34.5n 0 34.6n {vdd} 37.1n {vdd} 37.2n 0 39.5n 0 39.6n {vdd} 42.1n {vdd} 42.2n 0 44.5n 0 44.6n {vdd} 62.1n {vdd} 62.2n 0 64.5n 0 64.6n {vdd} 67.1n {vdd} 67.2n 0 69.5n 0 69.6n {vdd} 72.1n {vdd} 72.2n 0 74.5n 0 74.6n {vdd})
xline5 setb5 clearb5 t5 qb5 vdd 0 latch_output

vsetb6 setb6 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 9.5n 0 9.6n {vdd} 17.1n {vdd} 17.2n 0 19.5n 0 19.6n {vdd} 22.1n {vdd} 22.2n 0 24.5n 0 24.6n {vdd} 27.1n {vdd} 27.2n 0 29.5n 0 29.6n {vdd} 47.1n {vdd} 47.2n 0 49.5n 0 49.6n {vdd} 52.1n {vdd} 52.2n 0 54.5n 0 54.6n {vdd} 57.1n {vdd} 57.2n 0 59.5n 0 59.6n {vdd})
vclearb6 clearb6 0 pwl(0 0 4.5n 0 4.6n {vdd} 12.1n {vdd} 12.2n 0 14.5n 0 14.6n {vdd} 32.1n {vdd} 32.2n 0 34.5n 0 34.6n {vdd} 37.1n {vdd} 37.2n 0 39.5n 0 39.6n {vdd} 42.1n {vdd} 42.2n 0 44.5n 0 44.6n {vdd} 62.1n {vdd} 62.2n 0 64.5n 0 64.6n {vdd} 67.1n {vdd} 67.2n 0 69.5n 0 69.6n {vdd} 72.1n {vdd} 72.2n 0 74.5n 0 74.6n {vdd})
xline6 setb6 clearb6 t6 qb6 vdd 0 latch_output

vsetb7 setb7 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 9.5n 0 9.6n {vdd} 17.1n {vdd} 17.2n 0 19.5n 0 19.6n {vdd} 22.1n {vdd} 22.2n 0 24.5n 0 24.6n {vdd} 27.1n {vdd} 27.2n 0 29.5n 0 29.6n {vdd} 47.1n {vdd} 47.2n 0 49.5n 0 49.6n {vdd} 52.1n {vdd} 52.2n 0 54.5n 0 54.6n {vdd} 57.1n {vdd} 57.2n 0 59.5n 0 59.6n {vdd})
vclearb7 clearb7 0 pwl(0 0 4.5n 0 4.6n {vdd} 12.1n {vdd} 12.2n 0 14.5n 0 14.6n {vdd} 32.1n {vdd} 32.2n 0 34.5n 0 34.6n {vdd} 37.1n {vdd} 37.2n 0 39.5n 0 39.6n {vdd} 42.1n {vdd} 42.2n 0 44.5n 0 44.6n {vdd} 62.1n {vdd} 62.2n 0 64.5n 0 64.6n {vdd} 67.1n {vdd} 67.2n 0 69.5n 0 69.6n {vdd} 72.1n {vdd} 72.2n 0 74.5n 0 74.6n {vdd})
xline7 setb7 clearb7 t7 qb7 vdd 0 latch_output

vsetb8 setb8 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 9.5n 0 9.6n {vdd} 22.1n {vdd} 22.2n 0 24.5n 0 24.6n {vdd} 47.1n {vdd} 47.2n 0 49.5n 0 49.6n {vdd} 52.1n {vdd} 52.2n 0 54.5n 0 54.6n {vdd} 57.1n {vdd} 57.2n 0 59.5n 0 59.6n {vdd})
vclearb8 clearb8 0 pwl(0 0 4.5n 0 4.6n {vdd} 12.1n {vdd} 12.2n 0 14.5n 0 14.6n {vdd} 17.1n {vdd} 17.2n 0 19.5n 0 19.6n {vdd} 27.1n {vdd} 27.2n 0 29.5n 0 29.6n {vdd} 32.1n {vdd} 32.2n 0 34.5n 0 34.6n {vdd} 37.1n {vdd} 37.2n 0 39.5n 0 39.6n {vdd} 42.1n {vdd} 42.2n 0 44.5n 0 44.6n {vdd} 62.1n {vdd} 62.2n 0 64.5n 0 64.6n {vdd} 67.1n {vdd} 67.2n 0 69.5n 0 69.6n {vdd} 72.1n {vdd} 72.2n 0 74.5n 0 74.6n {vdd})
xline8 setb8 clearb8 t8 tb8 vdd 0 latch_output

vsetb9 setb9 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 9.5n 0 9.6n {vdd} 47.1n {vdd} 47.2n 0 49.5n 0 49.6n {vdd} 52.1n {vdd} 52.2n 0 54.5n 0 54.6n {vdd} 57.1n {vdd} 57.2n 0 59.5n 0 59.6n {vdd})
vclearb9 clearb9 0 pwl(0 0 4.5n 0 4.6n {vdd} 12.1n {vdd} 12.2n 0 14.5n 0 14.6n {vdd} 17.1n {vdd} 17.2n 0 19.5n 0 19.6n {vdd} 22.1n {vdd} 22.2n 0 24.5n 0 24.6n {vdd} 27.1n {vdd} 27.2n 0 29.5n 0 29.6n {vdd} 32.1n {vdd} 32.2n 0 34.5n 0 34.6n {vdd} 37.1n {vdd} 37.2n 0 39.5n 0 39.6n {vdd} 42.1n {vdd} 42.2n 0 44.5n 0 44.6n {vdd} 62.1n {vdd} 62.2n 0 64.5n 0 64.6n {vdd} 67.1n {vdd} 67.2n 0 69.5n 0 69.6n {vdd} 72.1n {vdd} 72.2n 0 74.5n 0 74.6n {vdd})
xline9 setb9 clearb9 t9 qb9 vdd 0 latch_output

vsetb10 setb10 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 9.5n 0 9.6n {vdd} 47.1n {vdd} 47.2n 0 49.5n 0 49.6n {vdd} 52.1n {vdd} 52.2n 0 54.5n 0 54.6n {vdd} 57.1n {vdd} 57.2n 0 59.5n 0 59.6n {vdd})
vclearb10 clearb10 0 pwl(0 0 4.5n 0 4.6n {vdd} 12.1n {vdd} 12.2n 0 14.5n 0 14.6n {vdd} 17.1n {vdd} 17.2n 0 19.5n 0 19.6n {vdd} 22.1n {vdd} 22.2n 0 24.5n 0 24.6n {vdd} 27.1n {vdd} 27.2n 0 29.5n 0 29.6n {vdd} 32.1n {vdd} 32.2n 0 34.5n 0 34.6n {vdd} 37.1n {vdd} 37.2n 0 39.5n 0 39.6n {vdd} 42.1n {vdd} 42.2n 0 44.5n 0 44.6n {vdd} 62.1n {vdd} 62.2n 0 64.5n 0 64.6n {vdd} 67.1n {vdd} 67.2n 0 69.5n 0 69.6n {vdd} 72.1n {vdd} 72.2n 0 74.5n 0 74.6n {vdd})
xline10 setb10 clearb10 t10 qb10 vdd 0 latch_output

vsetb11 setb11 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 9.5n 0 9.6n {vdd} 47.1n {vdd} 47.2n 0 49.5n 0 49.6n {vdd} 52.1n {vdd} 52.2n 0 54.5n 0 54.6n {vdd} 57.1n {vdd} 57.2n 0 59.5n 0 59.6n {vdd})
vclearb11 clearb11 0 pwl(0 0 4.5n 0 4.6n {vdd} 12.1n {vdd} 12.2n 0 14.5n 0 14.6n {vdd} 17.1n {vdd} 17.2n 0 19.5n 0 19.6n {vdd} 22.1n {vdd} 22.2n 0 24.5n 0 24.6n {vdd} 27.1n {vdd} 27.2n 0 29.5n 0 29.6n {vdd} 32.1n {vdd} 32.2n 0 34.5n 0 34.6n {vdd} 37.1n {vdd} 37.2n 0 39.5n 0 39.6n {vdd} 42.1n {vdd} 42.2n 0 44.5n 0 44.6n {vdd} 62.1n {vdd} 62.2n 0 64.5n 0 64.6n {vdd} 67.1n {vdd} 67.2n 0 69.5n 0 69.6n {vdd} 72.1n {vdd} 72.2n 0 74.5n 0 74.6n {vdd})
xline11 setb11 clearb11 t11 qb11 vdd 0 latch_output

vsetb12 setb12 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 9.5n 0 9.6n {vdd} 52.1n {vdd} 52.2n 0 54.5n 0 54.6n {vdd})
vclearb12 clearb12 0 pwl(0 0 4.5n 0 4.6n {vdd} 12.1n {vdd} 12.2n 0 14.5n 0 14.6n {vdd} 17.1n {vdd} 17.2n 0 19.5n 0 19.6n {vdd} 22.1n {vdd} 22.2n 0 24.5n 0 24.6n {vdd} 27.1n {vdd} 27.2n 0 29.5n 0 29.6n {vdd} 32.1n {vdd} 32.2n 0 34.5n 0 34.6n {vdd} 37.1n {vdd} 37.2n 0 39.5n 0 39.6n {vdd} 42.1n {vdd} 42.2n 0 44.5n 0 44.6n {vdd} 47.1n {vdd} 47.2n 0 49.5n 0 49.6n {vdd} 57.1n {vdd} 57.2n 0 59.5n 0 59.6n {vdd} 62.1n {vdd} 62.2n 0 64.5n 0 64.6n {vdd} 67.1n {vdd} 67.2n 0 69.5n 0 69.6n {vdd} 72.1n {vdd} 72.2n 0 74.5n 0 74.6n {vdd})
xline12 setb12 clearb12 t12 tb12 vdd 0 latch_output

vsetb13 setb13 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 9.5n 0 9.6n {vdd})
vclearb13 clearb13 0 pwl(0 0 4.5n 0 4.6n {vdd} 12.1n {vdd} 12.2n 0 14.5n 0 14.6n {vdd} 17.1n {vdd} 17.2n 0 19.5n 0 19.6n {vdd} 22.1n {vdd} 22.2n 0 24.5n 0 24.6n {vdd} 27.1n {vdd} 27.2n 0 29.5n 0 29.6n {vdd} 32.1n {vdd} 32.2n 0 34.5n 0 34.6n {vdd} 37.1n {vdd} 37.2n 0 39.5n 0 39.6n {vdd} 42.1n {vdd} 42.2n 0 44.5n 0 44.6n {vdd} 47.1n {vdd} 47.2n 0 49.5n 0 49.6n {vdd} 52.1n {vdd} 52.2n 0 54.5n 0 54.6n {vdd} 57.1n {vdd} 57.2n 0 59.5n 0 59.6n {vdd} 62.1n {vdd} 62.2n 0 64.5n 0 64.6n {vdd} 67.1n {vdd} 67.2n 0 69.5n 0 69.6n {vdd} 72.1n {vdd} 72.2n 0 74.5n 0 74.6n {vdd})
xline13 setb13 clearb13 t13 qb13 vdd 0 latch_output

vsetb14 setb14 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 9.5n 0 9.6n {vdd})
vclearb14 clearb14 0 pwl(0 0 4.5n 0 4.6n {vdd} 12.1n {vdd} 12.2n 0 14.5n 0 14.6n {vdd} 17.1n {vdd} 17.2n 0 19.5n 0 19.6n {vdd} 22.1n {vdd} 22.2n 0 24.5n 0 24.6n {vdd} 27.1n {vdd} 27.2n 0 29.5n 0 29.6n {vdd} 32.1n {vdd} 32.2n 0 34.5n 0 34.6n {vdd} 37.1n {vdd} 37.2n 0 39.5n 0 39.6n {vdd} 42.1n {vdd} 42.2n 0 44.5n 0 44.6n {vdd} 47.1n {vdd} 47.2n 0 49.5n 0 49.6n {vdd} 52.1n {vdd} 52.2n 0 54.5n 0 54.6n {vdd} 57.1n {vdd} 57.2n 0 59.5n 0 59.6n {vdd} 62.1n {vdd} 62.2n 0 64.5n 0 64.6n {vdd} 67.1n {vdd} 67.2n 0 69.5n 0 69.6n {vdd} 72.1n {vdd} 72.2n 0 74.5n 0 74.6n {vdd})
xline14 setb14 clearb14 t14 qb14 vdd 0 latch_output

vsetb15 setb15 0 pwl(0 {vdd} 7.1n {vdd} 7.2n 0 9.5n 0 9.6n {vdd})
vclearb15 clearb15 0 pwl(0 0 4.5n 0 4.6n {vdd} 12.1n {vdd} 12.2n 0 14.5n 0 14.6n {vdd} 17.1n {vdd} 17.2n 0 19.5n 0 19.6n {vdd} 22.1n {vdd} 22.2n 0 24.5n 0 24.6n {vdd} 27.1n {vdd} 27.2n 0 29.5n 0 29.6n {vdd} 32.1n {vdd} 32.2n 0 34.5n 0 34.6n {vdd} 37.1n {vdd} 37.2n 0 39.5n 0 39.6n {vdd} 42.1n {vdd} 42.2n 0 44.5n 0 44.6n {vdd} 47.1n {vdd} 47.2n 0 49.5n 0 49.6n {vdd} 52.1n {vdd} 52.2n 0 54.5n 0 54.6n {vdd} 57.1n {vdd} 57.2n 0 59.5n 0 59.6n {vdd} 62.1n {vdd} 62.2n 0 64.5n 0 64.6n {vdd} 67.1n {vdd} 67.2n 0 69.5n 0 69.6n {vdd} 72.1n {vdd} 72.2n 0 74.5n 0 74.6n {vdd})
xline15 setb15 clearb15 t15 qb15 vdd 0 latch_output

* encoder and register
xenc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb4 tb8 tb12 b3 b2 b1 b0 vdd 0 encoder
xreg b3 b2 b1 b0 clk d3 d2 d1 d0 vdd 0 outreg

* routes from the encoder to the register, which sits beside the encoder's output row: about 15 um
* of 0.2 um Metal2 each, at 80 aF/um (kit extraction rules, worst-case area plus fringe)
cwb3 b3 0 1.2f
cwb2 b2 0 1.2f
cwb1 b1 0 1.2f
cwb0 b0 0 1.2f

.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(b3) v(b2) v(b1) v(b0) v(clk)

.control
tran 20p 78n
wrdata encoder_alone.dat v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(b3) v(b2) v(b1) v(b0) v(clk)
.endc
.end
