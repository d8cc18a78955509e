* lna core transistors
.subckt lna_core g s d vcas vbias vbias2 lgb lg vss
* input and cascode
* 45 fingers of 5.3 um carry 4.5 mA at 18.7 uA/um, gm/ID 11.1 /V, fT 44 GHz (nfet_01v8, L 0.15, tt table)
xm1 x g sm vss sky130_fd_pr__nfet_01v8 w=238.5 l=0.15 nf=45 ad=35.35 as=35.35 pd=257.1 ps=257.1
* same fingers as M1 so the replica stays at M1's current density
xm2 d vcas x vss sky130_fd_pr__nfet_01v8 w=238.5 l=0.15 nf=45 ad=35.35 as=35.35 pd=257.1 ps=257.1

* low-gain degeneration
* The switch shorts Rdeg in the default mode: 400 um at 635 ohm um leaves 1.6 ohm in M1's source at tt.
* In low gain it opens, and Rdeg's 75 ohm, times fT / f through M1's feedback, cuts M1's gate-source swing.
xsdeg sm lgb s vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=40
* two 150 ohm halves in parallel, because the 5.73 um resistor's heads alone are 73 ohm
xrdeg1 sm s vss sky130_fd_pr__res_high_po w=5.73 l=1.39
xrdeg2 sm s vss sky130_fd_pr__res_high_po w=5.73 l=1.39

* low-gain gate shunt
* 0.5 pF and 200 ohm from the gate to vss restore the match that the degeneration moves. They also take
* gate swing from M1, whose drain headroom above the degenerated source sets the low-gain P1dB.
xcsh g gs1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrsh gs1 gs2 vss sky130_fd_pr__res_high_po w=5.73 l=2.29
* 20 um is 32 ohm, small beside the 200 ohm it switches
xssh gs2 lg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4

* reference pair
* one M1 finger under one M2 finger, so the mirror ratio is 45 and the reference sees M1's drain voltage
xm1r xr vbias sr1 vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 nf=1 ad=1.537 as=1.537 pd=11.18 ps=11.18
xm2r vbias vcas xr vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 nf=1 ad=1.537 as=1.537 pd=11.18 ps=11.18
* the degeneration and its switch at 1/45 of M1's, so the mirror holds M1's current in both gain modes
xsref1 sr1 lgb vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=1
xrref1 sr1 vss vss sky130_fd_pr__res_high_po w=5.73 l=59.6

* second reference pair
* In low power its gate joins vbias, so the reference current splits over two fingers and M1 runs at half
* the current. The same stack and degeneration as the first, so each finger sees M1's bias in every mode.
xm1r2 xr2 vbias2 sr2 vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 nf=1 ad=1.537 as=1.537 pd=11.18 ps=11.18
xm2r2 vbias vcas xr2 vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 nf=1 ad=1.537 as=1.537 pd=11.18 ps=11.18
xsref2 sr2 lgb vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=1
xrref2 sr2 vss vss sky130_fd_pr__res_high_po w=5.73 l=59.6
.ends lna_core
