* bench loads and sources

* mixer input pair
* The gate bias and the tail follow the mixer's own supply, and the tail reaches its full 1 mA
* from 1.2 V, so the load ramps with vdd in the function bench
.subckt mixer_load in vddm
xcc in gp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rbp gp vbm 20k
rbn gn vbm 20k
ebm vbm 0 vddm 0 0.5
xma outp gp tail 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=4.35 pd=29.16 ps=36.45
xmb outn gn tail 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=4.35 pd=29.16 ps=36.45
btail tail 0 i = 1m*min(1, max(0, v(vddm))/1.2)
rlp vddm outp 600
rln vddm outn 600
cgn gn 0 10p
.ends mixer_load

* reference current source
* Kit pfet mirror on its own supply, so its current stops when the IP opens iref. The 80 um
* output device keeps its Vdsat under 0.3 V at slow_hot. The set current reaches 100 uA
* from 1.2 V of its supply, so it ramps with vdd.
.subckt iref_source out vsup
bset ref 0 i = 100u*min(1, max(0, v(vsup))/1.2)
xmref ref ref vsup vsup sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=13.05 pd=92.64 ps=104.22
xmout out ref vsup vsup sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=13.05 pd=92.64 ps=104.22
.ends iref_source
