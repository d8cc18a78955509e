* lna bias and enable
.subckt lna_bias iref en vbias vcas vdd vss
* reference entry
* a pfet, because vcas sits too close to vdd at ss and 1.62 V for an nfet to pass it
xmen vcas enb iref vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* cascode level
* 100 uA across about 4 kohm sets M1's drain and the replica's drain near 0.4 V
xrcas vcas vbias vss sky130_fd_pr__res_high_po w=1 l=11
* enable inverter
xminvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bias pull-down
* holds M1 and the replica off, and drains vcas through the cascode resistor
xmoff vbias enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rf bypass
* 2 pF at vcas, 4 ohm at 2.44 GHz, grounds M2's gate
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* 2 pF at vbias filters the reference noise ahead of the gate resistor
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends lna_bias
