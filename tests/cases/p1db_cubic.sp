cubic stage under seven power steps
.option num_threads=1

* stepped carrier behind 50 ohm
.param f0=2.44e9 t0=2n cycles=20 steps=7 stepdb=2 amp0=0.0316979
bsrc src 0 v = (time >= t0 ? 1 : 0) * amp0 * pow(10, min(floor((time - t0)*f0/cycles), steps - 1)*stepdb/20) * sin(2*pi*f0*(time - t0))
rsrc src in 50
rin in 0 50

* cubic gain stage, 20 dB small-signal and P1dB at -16 dBm
bamp out 0 v = 0.9 + 10*v(in) - 577.25*v(in)*v(in)*v(in)
rload out 0 1k

.tran 5p {t0 + steps*cycles/f0} 0 5p
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
let vsrc = v(src)
let vout = v(out)
wrdata p1db.txt vsrc vout
.endc
.end
