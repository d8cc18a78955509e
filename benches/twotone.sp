lna two-tone intermodulation
* The products sit about 60 dB below the tones, so reltol is tightened to put the numerical floor well under them.
.option num_threads=1 reltol=1e-5
.include cells/lna_top.spice
.include benches/bench_parts.spice

* supplies
vdd vdd 0 {vdd}
vmix vddm 0 {vdd}
viref vsupi 0 {vdd}
ven en 0 {vdd}

* mode pins
* lowgain and lowpower are deck parameters of 0 or 1, so that every mode runs this same deck
.param lowgain=0 lowpower=0
vlowgain lowgain 0 {lowgain*vdd}
vlowpower lowpower 0 {lowpower*vdd}

* two tones from one source
* 2.44 and 2.45 GHz at -25 dBm available each, so the third-order products fall at 2.43 and
* 2.46 GHz and every line repeats in the 100 ns beat period. The tones start at t0 = 170 ns,
* after the gate bias has settled through Rbias (about 165 ns). Setting second=0 leaves the
* first tone alone, which shows the deck's numerical floor at the product frequencies.
.param f1=2.44e9 f2=2.45e9 t0=170n pin=-25 second=1
.param amp={sqrt(8*50*1e-3*pow(10, pin/10))}
bsrc vsrc 0 v = (time >= t0 ? 1 : 0) * amp * (sin(2*pi*f1*(time - t0)) + {second}*sin(2*pi*f2*(time - t0)))
rs vsrc rfin 50

* amplifier and mixer load
xdut rfin rfout vdd 0 en iref nw lowgain lowpower lna_top
xmix rfout vddm mixer_load
xiref irefsrc vsupi iref_source
vsense irefsrc iref 0

.control
* operating point
op
let iref_v = v(iref)
let vdd_v = v(vdd)
if iref_v le 0 | iref_v ge vdd_v
  echo "ERROR: iref at $&iref_v V is outside the rails"
  quit 1
end

* run the tones
* The window is the beat period from 200 to 300 ns, 30 ns after the tones start, and the step is
* held to 5 ps (1/82 of a cycle).
save vsrc xmix.gp
tran 5p 300.5n 195n 5p
let tend = time[length(time) - 1]
if tend lt 300.4e-9
  echo "ERROR: transient stopped at $&tend s"
  quit 1
end

* write source and mixer input
let vout = v(xmix.gp)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata twotone.txt vsrc vout
.endc
.end
