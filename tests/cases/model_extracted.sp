* Extracted ladder and comparator, device and inner net names as an extraction writes them

.subckt ladder vrefp vrefn en tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss
X$1 \$1 en vrefn vss sg13_lv_nmos w=40u l=0.13u ng=8
X$2 \$1 tap1 vss rppd w=4u l=1.3u
X$3 tap1 tap2 vss rppd w=4u l=1.3u
X$4 tap2 tap3 vss rppd w=4u l=1.3u
X$5 tap3 tap4 vss rppd w=4u l=1.3u
X$6 tap4 tap5 vss rppd w=4u l=1.3u
X$7 tap5 tap6 vss rppd w=4u l=1.3u
X$8 tap6 tap7 vss rppd w=4u l=1.3u
X$9 tap7 tap8 vss rppd w=4u l=1.3u
X$10 tap8 tap9 vss rppd w=4u l=1.3u
X$11 tap9 tap10 vss rppd w=4u l=1.3u
X$12 tap10 tap11 vss rppd w=4u l=1.3u
X$13 tap11 tap12 vss rppd w=4u l=1.3u
X$14 tap12 tap13 vss rppd w=4u l=1.3u
X$15 tap13 tap14 vss rppd w=4u l=1.3u
X$16 tap14 tap15 vss rppd w=4u l=1.3u
X$17 tap15 vrefp vss rppd w=4u l=1.3u
C$18 \$1 vss 1.7f
.ends ladder

.subckt preamp inp inn vbp en outp outn vdd vss
X$1 \$4 vbp vdd vdd sg13_lv_pmos w=30u l=0.2u ng=6
X$2 outn inp \$4 vdd sg13_lv_pmos w=3.25u l=0.3u
X$3 outn inp \$4 vdd sg13_lv_pmos w=3.25u l=0.3u
X$4 outp inn \$4 vdd sg13_lv_pmos w=3.25u l=0.3u
X$5 outp inn \$4 vdd sg13_lv_pmos w=3.25u l=0.3u
X$6 outn \$7 vss rppd w=1u l=41u
X$7 outp \$7 vss rppd w=1u l=41u
X$8 \$7 en vss vss sg13_lv_nmos w=3u l=0.13u ng=1
X$9 \$9 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
X$10 \$9 en vss vss sg13_lv_nmos w=0.15u l=0.13u
X$11 outp \$9 vss vss sg13_lv_nmos w=0.15u l=0.13u
X$12 outn \$9 vss vss sg13_lv_nmos w=0.15u l=0.13u
X$13 \$4 \$9 vss vss sg13_lv_nmos w=0.15u l=0.13u
C$14 outp vss 2.1f
C$15 outn vss 2.2f
.ends preamp
