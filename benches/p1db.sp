lna input compression in power steps
.option num_threads=1
.include cells/lna_top.spice
.include benches/bench_parts.spice

* supplies
vdd vdd 0 {vdd}
vmix vddm 0 {vdd}
viref vsupi 0 {vdd}
ven en 0 {vdd}

* stepped carrier
* Seven 2 dB steps of 20 cycles from -18 dBm available. The stage compresses by 1 dB near
* -8.5 dBm at tt, between the fifth and sixth steps, and the first step is compressed by
* only 0.06 dB. The carrier starts at t0 = 170 ns, after the gate bias has settled through
* Rbias (about 165 ns).
.param f0=2.44e9 t0=170n cycles=20 steps=7 stepdb=2 pin0=-18
.param amp0={sqrt(8*50*1e-3*pow(10, pin0/10))}
bsrc vsrc 0 v = (time >= t0 ? 1 : 0) * amp0 * pow(10, min(floor((time - t0)*f0/cycles), steps - 1)*stepdb/20) * sin(2*pi*f0*(time - t0))
rs vsrc rfin 50

* amplifier and mixer load
xdut rfin rfout vdd 0 en iref nw lna_top
xmix rfout vddm mixer_load
xiref irefsrc vsupi iref_source
vsense irefsrc iref 0

.control
* operating point
op
let iref_v = v(iref)
let iref_ua = i(vsense)*1e6
let vdd_v = v(vdd)
if iref_v le 0 | iref_v ge vdd_v
  echo "ERROR: iref at $&iref_v V is outside the rails"
  quit 1
end
echo "iref_v = $&iref_v"
echo "iref_ua = $&iref_ua"

* run the steps
* The maximum step of 10 ps is 1/41 of a carrier cycle. Output is kept from 165 ns on,
* and the run ends 0.1 ns after the seventh step (t0 + 140 cycles = 227.377 ns).
save vsrc xmix.gp
tran 10p 227.5n 165n 10p
let tend = time[length(time) - 1]
if tend lt 227.4e-9
  echo "ERROR: transient stopped at $&tend s"
  quit 1
end

* write source and mixer input
let vout = v(xmix.gp)
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata p1db.txt vsrc vout
.endc
.end
