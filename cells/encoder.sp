* Backward successive selection encoder

* Nets are named after the selection they carry: x for b0, y for b1, z for b2, then the mux level and
* its control tap (x1_14 is the first-level mux of b0 under t14). Level-1 and level-3 outputs are inverted.
* Every TCMUX has the same AOI21 body, y = !(single + data * control). In TCMUX1 the single input is U,
* data is L and control is D = !t. In TCMUX2 the single input is B = !L, data is A = !U and control is t.
* The control device sits next to the output in the NMOS stack and beside the data device in the PMOS pair.

.subckt encoder t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tb4 tb8 tb12 b3 b2 b1 b0 vdd vss

* level 1, TCMUX1 with own control inverters
* near-minimum bodies (0.3 um single NMOS); control devices are doubled and their inverters are 2.5x,
* because a control path has one stage more than a data path. z1_8 has a 0.6 um single NMOS to pull
* down its 7 fF bus to the b2 row on 0000 to 1111.
xmdx1_6p dx1_6 t6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmdx1_6n dx1_6 t6 vss vss sg13_lv_nmos w=0.75u l=0.13u
xmx1_6ns x1_6 t7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmx1_6nc x1_6 dx1_6 x1_6n vss sg13_lv_nmos w=1.2u l=0.13u
xmx1_6nd x1_6n t5 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmx1_6pd x1_6p t5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmx1_6pc x1_6p dx1_6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xmx1_6ps x1_6 t7 x1_6p vdd sg13_lv_pmos w=1.2u l=0.13u

xmdx1_10p dx1_10 t10 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmdx1_10n dx1_10 t10 vss vss sg13_lv_nmos w=0.75u l=0.13u
xmx1_10ns x1_10 t11 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmx1_10nc x1_10 dx1_10 x1_10n vss sg13_lv_nmos w=1.2u l=0.13u
xmx1_10nd x1_10n t9 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmx1_10pd x1_10p t9 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmx1_10pc x1_10p dx1_10 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xmx1_10ps x1_10 t11 x1_10p vdd sg13_lv_pmos w=1.2u l=0.13u

xmdx1_14p dx1_14 t14 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmdx1_14n dx1_14 t14 vss vss sg13_lv_nmos w=0.75u l=0.13u
xmx1_14ns x1_14 t15 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmx1_14nc x1_14 dx1_14 x1_14n vss sg13_lv_nmos w=1.2u l=0.13u
xmx1_14nd x1_14n t13 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmx1_14pd x1_14p t13 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmx1_14pc x1_14p dx1_14 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xmx1_14ps x1_14 t15 x1_14p vdd sg13_lv_pmos w=1.2u l=0.13u

xmdz1_8p dz1_8 t8 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmdz1_8n dz1_8 t8 vss vss sg13_lv_nmos w=0.75u l=0.13u
xmz1_8ns z1_8 t12 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmz1_8nc z1_8 dz1_8 z1_8n vss sg13_lv_nmos w=1.2u l=0.13u
xmz1_8nd z1_8n t4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmz1_8pd z1_8p t4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmz1_8pc z1_8p dz1_8 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xmz1_8ps z1_8 t12 z1_8p vdd sg13_lv_pmos w=1.2u l=0.13u

* level 1 on the slow control steps, upsized
* x1_2 starts the b0 path of 0001 to 0010 and y1_12 the b1 path of 1100 to 1011, the two slowest
* control paths, so these bodies are 2.5x with 3x control inverters; y1_4 is 1.5x for 0011 to 0100.
* The single NMOS of y1_12 (1.5 um) and y1_4 (0.9 um) pulls down the 8 fF y bus on 0000 to 1111,
* where b1 is the last bit. Only the NMOS is widened, so t14 gains 1 fF and t6 0.6 fF.
xmdx1_2p dx1_2 t2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xmdx1_2n dx1_2 t2 vss vss sg13_lv_nmos w=0.9u l=0.13u
xmx1_2ns x1_2 t3 vss vss sg13_lv_nmos w=0.75u l=0.13u
xmx1_2nc x1_2 dx1_2 x1_2n vss sg13_lv_nmos w=3u l=0.13u ng=2
xmx1_2nd x1_2n t1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xmx1_2pd x1_2p t1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmx1_2pc x1_2p dx1_2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmx1_2ps x1_2 t3 x1_2p vdd sg13_lv_pmos w=3u l=0.13u ng=2

xmdy1_12p dy1_12 t12 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xmdy1_12n dy1_12 t12 vss vss sg13_lv_nmos w=0.9u l=0.13u
xmy1_12ns y1_12 t14 vss vss sg13_lv_nmos w=1.5u l=0.13u
xmy1_12nc y1_12 dy1_12 y1_12n vss sg13_lv_nmos w=3u l=0.13u ng=2
xmy1_12nd y1_12n t10 vss vss sg13_lv_nmos w=1.5u l=0.13u
xmy1_12pd y1_12p t10 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmy1_12pc y1_12p dy1_12 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmy1_12ps y1_12 t14 y1_12p vdd sg13_lv_pmos w=3u l=0.13u ng=2

xmdy1_4p dy1_4 t4 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xmdy1_4n dy1_4 t4 vss vss sg13_lv_nmos w=0.9u l=0.13u
xmy1_4ns y1_4 t6 vss vss sg13_lv_nmos w=0.9u l=0.13u
xmy1_4nc y1_4 dy1_4 y1_4n vss sg13_lv_nmos w=1.8u l=0.13u
xmy1_4nd y1_4n t2 vss vss sg13_lv_nmos w=0.9u l=0.13u
xmy1_4pd y1_4p t2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xmy1_4pc y1_4p dy1_4 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2
xmy1_4ps y1_4 t6 y1_4p vdd sg13_lv_pmos w=1.8u l=0.13u

* level 2, TCMUX2 with own control inverters from the latches' qb
* x2_12 is near-minimum on the b0 data path; x2_4 (2.5x) and y2_8 (2x) carry the slow control steps.
* The latch's qb moves a NOR delay after a falling t and before a rising one. Each control inverter
* from qb therefore has a 1 um NMOS and a weak 0.3/0.2 um PMOS, so it sees a rising qb early and a
* falling qb late, which pulls both cases toward the data paths.
* The data PMOS pair of y2_8 is 3.6 um to raise y2_8 and its bus quickly on 0000 to 1111.
xmcx2_12p cx2_12 tb12 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xmcx2_12n cx2_12 tb12 vss vss sg13_lv_nmos w=1u l=0.13u
xmx2_12ns x2_12 x1_10 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmx2_12nc x2_12 cx2_12 x2_12n vss sg13_lv_nmos w=0.6u l=0.13u
xmx2_12nd x2_12n x1_14 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmx2_12pd x2_12p x1_14 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmx2_12pc x2_12p cx2_12 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmx2_12ps x2_12 x1_10 x2_12p vdd sg13_lv_pmos w=1.2u l=0.13u

xmcx2_4p cx2_4 tb4 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xmcx2_4n cx2_4 tb4 vss vss sg13_lv_nmos w=1u l=0.13u
xmx2_4ns x2_4 x1_2 vss vss sg13_lv_nmos w=0.75u l=0.13u
xmx2_4nc x2_4 cx2_4 x2_4n vss sg13_lv_nmos w=1.5u l=0.13u
xmx2_4nd x2_4n x1_6 vss vss sg13_lv_nmos w=1.5u l=0.13u
xmx2_4pd x2_4p x1_6 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmx2_4pc x2_4p cx2_4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmx2_4ps x2_4 x1_2 x2_4p vdd sg13_lv_pmos w=3u l=0.13u ng=2

xmcy2_8p cy2_8 tb8 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xmcy2_8n cy2_8 tb8 vss vss sg13_lv_nmos w=1u l=0.13u
xmy2_8ns y2_8 y1_4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmy2_8nc y2_8 cy2_8 y2_8n vss sg13_lv_nmos w=1.2u l=0.13u
xmy2_8nd y2_8n y1_12 vss vss sg13_lv_nmos w=1.2u l=0.13u
xmy2_8pd y2_8p y1_12 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2
xmy2_8pc y2_8p cy2_8 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xmy2_8ps y2_8 y1_4 y2_8p vdd sg13_lv_pmos w=3.6u l=0.13u ng=2

* level 3, TCMUX1, 2.5x for the b0 output inverter
* t8 reaches b0 through only three stages, so the control inverter is kept under minimum drive.
* The single NMOS is 1.5 um to pull x3_8 down through its 8 fF of wire on 0000 to 1111.
xmdx3_8p dx3_8 t8 vdd vdd sg13_lv_pmos w=0.36u l=0.13u
xmdx3_8n dx3_8 t8 vss vss sg13_lv_nmos w=0.18u l=0.13u
xmx3_8ns x3_8 x2_12 vss vss sg13_lv_nmos w=1.5u l=0.13u
xmx3_8nc x3_8 dx3_8 x3_8n vss sg13_lv_nmos w=1.5u l=0.13u
xmx3_8nd x3_8n x2_4 vss vss sg13_lv_nmos w=1.5u l=0.13u
xmx3_8pd x3_8p x2_4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmx3_8pc x3_8p dx3_8 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmx3_8ps x3_8 x2_12 x3_8p vdd sg13_lv_pmos w=3u l=0.13u ng=2

* b0 output, 3.5x into the register, up from 2.2x to speed the b0 control steps
xmb0p b0 x3_8 vdd vdd sg13_lv_pmos w=2.1u l=0.13u
xmb0n b0 x3_8 vss vss sg13_lv_nmos w=1.05u l=0.13u

* b1 delay inverters, 2x and 2.25x, near the equal-effort sizes on the extracted y2_8 wire
xmb1d1p b1d1 y2_8 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmb1d1n b1d1 y2_8 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmb1p b1 b1d1 vdd vdd sg13_lv_pmos w=1.35u l=0.13u
xmb1n b1 b1d1 vss vss sg13_lv_nmos w=0.67u l=0.13u

* b2 delay inverters, 1x with a half-width NMOS and 1.5x, trimmed to bring the falling b2 of 1111 to 0000
* in line with b3
xmb2d1p b2d1 z1_8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmb2d1n b2d1 z1_8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmb2d2p b2d2 b2d1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xmb2d2n b2d2 b2d1 vss vss sg13_lv_nmos w=0.45u l=0.13u
xmb2p b2 b2d2 vdd vdd sg13_lv_pmos w=1.62u l=0.13u
xmb2n b2 b2d2 vss vss sg13_lv_nmos w=0.81u l=0.13u

* b3 delay inverters, 1x with the NMOS of the first and third at 1.5x, trimmed to match b1 on 0000 to 1111
xmb3d1p b3d1 t8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmb3d1n b3d1 t8 vss vss sg13_lv_nmos w=0.45u l=0.13u
xmb3d2p b3d2 b3d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmb3d2n b3d2 b3d1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmb3d3p b3d3 b3d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmb3d3n b3d3 b3d2 vss vss sg13_lv_nmos w=0.45u l=0.13u
xmb3p b3 b3d3 vdd vdd sg13_lv_pmos w=1.62u l=0.13u
xmb3n b3 b3d3 vss vss sg13_lv_nmos w=0.81u l=0.13u
.ends encoder
