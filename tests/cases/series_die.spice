* series case die, extracted
.subckt die pad g vdd nw vss
X0 pad nw sky130_fd_pr__diode_pd2nw_05v5 perim=90.4 area=134.4
X1 nw xesd_t1 sky130_fd_pr__diode_pd2nw_05v5 perim=184 area=960
X2 pad nw sky130_fd_pr__diode_pd2nw_05v5 perim=90.4 area=134.4
X3 xesd_t1 vss sky130_fd_pr__diode_pd2nw_05v5 perim=184 area=960
X4 vss pad sky130_fd_pr__diode_pw2nd_11v0 perim=28 area=49
X5 vss xclamp_gate vdd vss sky130_fd_pr__nfet_01v8 ad=4 as=4 pd=20 ps=20 w=100 l=0.18 nf=4
X6 vss g xcore_x vss sky130_fd_pr__nfet_01v8 ad=4 as=4 pd=20 ps=20 w=100 l=0.18 nf=4
X7 vdd xclamp_gate vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=5 ps=5 w=1 l=0.18 nf=1
C0 pad vss 10f
.ends die
