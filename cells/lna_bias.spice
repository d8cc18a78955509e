* lna bias and enable
.subckt lna_bias iref en lowgain lowpower vbias vbias2 vcas lgb lg vdd vss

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
* mode pins
* Weak pull-downs hold an open pin low while en is high, so an open pin gives the default mode. They
* are gated by en, so with en low no pin draws current, driven or open.
xmpdg lowgain en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
xmpdp lowpower en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1

* low-gain logic
* lgb = not (lowgain and en). The nand's en input leaves no path to vss with en low, even on an open pin.
xmg1p lgb lowgain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
xmg2p lgb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
xmg1n lgb lowgain ng vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
xmg2n ng en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
xmgip lg lgb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
xmgin lg lgb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1

* low-gain cascode level
* In low gain vcas goes to vdd, because Rdeg lifts M1's source by 0.34 V and the source follows the gate,
* which put M1 into triode at vcas's divider level. M2's drain sits at vdd, so it keeps its own headroom.
xmcasup vcas lgb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1

* low-power logic
* lpb = not (lowpower and en), as for lgb
xmp1p lpb lowpower vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
xmp2p lpb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
xmp1n lpb lowpower np vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
xmp2n np en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
xmpip lp lpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
xmpin lp lpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1

* second reference gate
* passes vbias to the second reference finger in low power, and holds that gate at vss otherwise
xmlp vbias lp vbias2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
xmlpoff vbias2 lpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
.ends lna_bias
