* lna bias and enable
.subckt lna_bias iref en vbias vcas vdd vss

* reference entry
* iref enters at the replica stack's drain, so the pin sits one Vgs above vss and the bench
* source keeps its headroom at 1.62 V. The pfet switch sits in its own well tied to iref, because
* an nfet or a pfet on vdd loses its drive to body effect at this level. The low-Vt device keeps
* the drop under 0.1 V at slow_cold.
xmen vbias enb iref iref sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=3.625 pd=23.16 ps=28.95

* cascode level
* vcas tracks 0.7 of vdd, and the replica's gate shares it, so the reference sees M1's Vds at any vcas
xrtop vdd vcas vss sky130_fd_pr__res_high_po w=0.69 l=28
xrbot vcas vmid vss sky130_fd_pr__res_high_po w=0.69 l=67
xmcas vmid en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable inverter
xminvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias pull-down
* holds M1 and the replica off while the reference is open
xmoff vbias enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rf bypass
* 2 pF at vcas, 4 ohm at 2.44 GHz, grounds M2's gate
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* 2 pF at vbias filters the reference noise ahead of the gate resistor
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends lna_bias
