* lna passives
.subckt lna_passives a g s vbias d vdd vss
* dc block
* 5.1 pF keeps its reactance at 12.7 ohm, so Lg stays near 7 nH
xcblk a g sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* gate bias feed
* 18 kohm sets the gate's bias time constant against Cblk near 100 ns, so that the gain settles within
* 500 ns of a mode change at every corner; 36 kohm took 615 ns after lowpower rose at slow_hot. Its
* noise stays near 0.02 of F - 1.
xrbias vbias g vss sky130_fd_pr__res_high_po w=1 l=54.5

* gate-source extension
* brings Ct = Cgs + Cex to about 0.6 pF
xcex g s sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* output tank
* with Ld of 2.3 nH resonates at 2.44 GHz after M2's drain and the mixer load
xctank d vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* sets R_T near 110 ohm and the loaded Q near 3
xrdeq d vdd vss sky130_fd_pr__res_high_po w=4 l=0.65
.ends lna_passives
