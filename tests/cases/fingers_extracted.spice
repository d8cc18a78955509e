* three-finger stack, extracted
.subckt pair d g s vss
X0 x g s vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=2 w=2 l=0.15
X1 s g x vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0.5 ps=3 w=2 l=0.15
X2 x g s vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1.5k ps=2.5 w=2 l=0.15
X3 d g x vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15
X4 d vss x vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15
X5 x g s vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
X6 d vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 d g 1.5e-15
.ends pair
