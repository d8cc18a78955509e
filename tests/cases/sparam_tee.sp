resistive tee with a shunt capacitor
.option num_threads=1

* 50 ohm ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50

* two-port under test
r1 p1 mid 20
c1 mid 0 1p
r2 mid p2 30

.sp lin 1991 0.1g 20g
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata sparam.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
