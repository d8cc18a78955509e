* bench loads and sources

* mixer input pair
* The gate bias and the tail follow the mixer's own supply, so the load ramps with vdd in the
* function bench. The tail is an nfet mirror fed from that supply, because an ideal sink would
* drive the tail node far below ground while the supply is low.
.subckt mixer_load in vddm
xcc in gp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rbp gp vbm 20k
rbn gn vbm 20k
ebm vbm 0 vddm 0 0.5
xma outp gp tail 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=4.35 pd=29.16 ps=36.45
xmb outn gn tail 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=4.35 pd=29.16 ps=36.45
rlp vddm outp 600
rln vddm outn 600
cgn gn 0 10p

* tail current
btset vddm nt i = 1m*min(1, max(0, v(vddm))/1.2)
xmtd nt nt 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=7.83 pd=57.74 ps=64.97
xmt tail nt 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=7.83 pd=57.74 ps=64.97
.ends mixer_load

* reference current source
* Kit pfet mirror on its own supply, so its current stops when the IP opens iref. The 160 um
* by 2 um devices keep the output's Vdsat under 0.3 V at slow_hot and hold the mirror error
* small although the output sits well below the diode's drain. The set current reaches 100 uA from
* 1.2 V of the supply and enters through an nfet mirror, so no node is pulled below ground
* while the supply ramps.
.subckt iref_source out vsup
bset vsup nset i = 100u*min(1, max(0, v(vsup))/1.2)
xmsetd nset nset 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=7.25 pd=46.32 ps=57.9
xmset ref nset 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=7.25 pd=46.32 ps=57.9
xmref ref ref vsup vsup sky130_fd_pr__pfet_01v8 w=160 l=2 nf=8 ad=23.2 as=26.1 pd=171.16 ps=192.6
xmout out ref vsup vsup sky130_fd_pr__pfet_01v8 w=160 l=2 nf=8 ad=23.2 as=26.1 pd=171.16 ps=192.6
.ends iref_source
