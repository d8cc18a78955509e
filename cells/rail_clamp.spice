* RC-triggered rail clamp
.subckt rail_clamp vdd vss

* trigger RC
* Three 0.35 um by 50 um segments give 152 kohm and five 25 um MIM squares 6.33 pF, 0.96 us at tt and 1.26 us
* at slow_hot (178 kohm, 7.1 pF). The clamp then holds its gate for the whole 2 kV discharge at every corner:
* with 2.53 pF it let go at about 467 ns in a discharge to vdd with vss open, with tens of milliamps still
* flowing, and the rails rose to the reverse diode's breakdown. A supply ramp must be slower than about six
* time constants to leave the clamp off.
xrc1 vdd r1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrc2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrc3 r2 sense vss sky130_fd_pr__res_high_po w=0.35 l=50
xcrc1 sense vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcrc2 sense vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcrc3 sense vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcrc4 sense vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcrc5 sense vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* first inverter
* A weak pfet against a strong nfet sets the switch point near 0.45 V, so the RC node trips it late on a slow ramp
xmp1 inv1 sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 inv1 sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second inverter
* The 8 um nfet pulls the driver's gates down fast, which sets how soon the clamp takes a discharge
xmp2 inv2 inv1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2 inv2 inv1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate driver
* L = 0.18 um turns the clamp on sooner than 0.35 um, which took the pad to 5.5 V in a 10 ns ND discharge
* at tt (4.6 V now). The minimum length would leak more in standby.
xmp3_1 gate inv2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp3_2 gate inv2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp3_3 gate inv2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp3_4 gate inv2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn3_1 gate inv2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn3_2 gate inv2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* clamp
* Eight 300 um devices at L = 0.18 um carry 1.33 A at a few volts, and the longer channel keeps their
* leakage far below the standby budget at 125 C
xmclamp1 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=1 ad=87.0 as=87.0 pd=600.58 ps=600.58
xmclamp2 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=1 ad=87.0 as=87.0 pd=600.58 ps=600.58
xmclamp3 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=1 ad=87.0 as=87.0 pd=600.58 ps=600.58
xmclamp4 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=1 ad=87.0 as=87.0 pd=600.58 ps=600.58
xmclamp5 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=1 ad=87.0 as=87.0 pd=600.58 ps=600.58
xmclamp6 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=1 ad=87.0 as=87.0 pd=600.58 ps=600.58
xmclamp7 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=1 ad=87.0 as=87.0 pd=600.58 ps=600.58
xmclamp8 vdd gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=1 ad=87.0 as=87.0 pd=600.58 ps=600.58

* reverse diode
* A discharge from the pad to vdd with vss open leaves vss through this junction in one forward drop, not
* through the clamp, which takes the pad's 2 ns peak from 7.31 to 6.17 V at tt. Past 2000 um2 the gain flattens
* (6.05 V at 3000 um2), while the junction's 2.7 pF across the rails delays the clamp's turn-on and raises the
* first-nanosecond spike of a negative discharge to vdd. Drawn as five N+ strips of 4.2 um by 95.2 um.
xrev vss vdd sky130_fd_pr__diode_pw2nd_05v5 area=1999.2 perim=994

.ends rail_clamp
