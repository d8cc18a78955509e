* lumped spiral coil
.subckt coil a b l=5
* winding resistance and Q target
.param rdc = {0.1*l}
.param f0 = 2.44e9
.param fsr = 10e9
.param cw = {1/((2*3.14159265*fsr)**2*l*1e-9)}
.param xs = {(f0/fsr)**2}
.param qs = {10/(1-xs)}
.param xl = {2*3.14159265*f0*l*1e-9}
* rp carries the loss that the DC winding resistance does not; cw lowers Q by (1 - xs), so the series Q is raised to match
.param rp = {xl/(1/qs - rdc/xl)}
lcoil a m {l*1e-9}
rloss a m {rp} noisy=1
rwind m b {rdc}
cwind a b {cw}
.ends coil
