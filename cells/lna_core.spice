* lna core transistors
.subckt lna_core g s d vcas vbias vss
* input and cascode
* 45 fingers of 5.3 um carry 4.5 mA at 18.7 uA/um, gm/ID 11.1 /V, fT 44 GHz (nfet_01v8, L 0.15, tt table)
xm1 x g s vss sky130_fd_pr__nfet_01v8 w=238.5 l=0.15 nf=45 ad=35.35 as=35.35 pd=257.1 ps=257.1
* same fingers as M1 so the replica stays at M1's current density
xm2 d vcas x vss sky130_fd_pr__nfet_01v8 w=238.5 l=0.15 nf=45 ad=35.35 as=35.35 pd=257.1 ps=257.1

* reference pair
* one M1 finger under one M2 finger, so the mirror ratio is 45 and the reference sees M1's drain voltage
xm1r xr vbias vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 nf=1 ad=1.537 as=1.537 pd=11.18 ps=11.18
xm2r vbias vcas xr vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 nf=1 ad=1.537 as=1.537 pd=11.18 ps=11.18
.ends lna_core
