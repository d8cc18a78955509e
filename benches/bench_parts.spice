* bench loads and sources
* mixer input pair
.subckt mixer_load in vddm
xcc in gp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rbp gp vbm 20k
rbn gn vbm 20k
vbm vbm 0 0.9
xma outp gp tail 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=4.35 pd=29.16 ps=36.45
xmb outn gn tail 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=4.35 pd=29.16 ps=36.45
itail tail 0 1m
rlp vddm outp 600
rln vddm outn 600
cgn gn 0 10p
.ends mixer_load

* reference current source
* kit pfet mirror on its own supply, so the current stops when the IP opens iref
.subckt iref_source out vsup
iset ref 0 100u
xmref ref ref vsup vsup sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=3.625 pd=23.16 ps=28.95
xmout out ref vsup vsup sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=3.625 pd=23.16 ps=28.95
.ends iref_source
