* Wiring resistance test cell with a garbled resistor
.subckt cell pad g vss
X0 pad__t0 mid__t0 sky130_fd_pr__diode_pd2nw_05v5 perim=4 area=1
X1 pad__t1 mid__t1 sky130_fd_pr__diode_pd2nw_05v5 perim=4 area=1
X2 mid__t2 vss__t2 sky130_fd_pr__diode_pw2nd_05v5 perim=6 area=2
X3 pad__d3 g__g3 vss__s3 vss__b3 sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=1 l=0.15
X4 vss__s4 g__g4 pad__d4 vss__b4 sky130_fd_pr__nfet_01v8 ad=2 pd=4 as=1 ps=3 w=1 l=0.15
Rw0 pad pad__n1 1
Rw1 pad__n1 pad__t0 2
Rw2 pad__n1 pad__t0 2
Rw3 pad__n1 pad__t1 six ohms
Rw4 mid__t0 mid__c 1
Rw5 mid__t1 mid__c 2
Rw6 mid__t2 mid__c 3
Rw7 vss vss__t2 4e+06
Rw8 vss vss__t2 4meg
Rw9 pad pad__d3 10
Rw10 pad pad__d4 30
Rw11 g g__g3 5
Rw12 g g__g4 15
Rw13 vss vss__s3 2
Rw14 vss vss__s4 8
Rw15 vss vss__b3 1
Rw16 vss__b3 vss__b4 1
Cw0 pad__n1 vss 1.5e-15
.ends cell
