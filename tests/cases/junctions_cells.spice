* cells of a bench, two kit junctions under the die
.subckt lna_die pad nw vss
X12 pad nw sky130_fd_pr__diode_pd2nw_05v5 perim=90.4 area=134.4
X3 vss nw sky130_fd_pr__diode_pw2nd_05v5 perim=84.8 area=16.8
X4 pad vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
