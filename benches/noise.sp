lna noise figure from 2.0 to 2.9 GHz
.option num_threads=1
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

* source at 290 K
vs vsrc 0 dc 0 ac 1
rs vsrc rfin 50 temp=16.85
xdut rfin rfout vdd 0 en iref nw lowgain lowpower lna_top
xmix rfout vddm mixer_load
xiref iref vsupi iref_source

.control
* operating point
op
let iref_v = v(iref)
let vdd_v = v(vdd)
if iref_v le 0 | iref_v ge vdd_v
  echo "ERROR: iref at $&iref_v V is outside the rails"
  quit 1
end

* sweep the band around the carrier
* 91 points at 10 MHz steps, so 2.44 GHz is the 45th point of the sweep.
noise v(xmix.gp) vs lin 91 2.0e9 2.9e9 1
setplot noise1
let points = length(frequency)
if points ne 91
  echo "ERROR: noise sweep returned $&points points"
  quit 1
end

* input-referred noise over the source's own 4kT0R gives F
let f_lin = inoise_spectrum^2/(4*1.380649e-23*290*50)
let f_least = vecmin(f_lin)
if f_least lt 1
  echo "ERROR: noise factor $&f_least below 1"
  quit 1
end
let nf_db = 10*log10(f_lin)

* pick the carrier's point
let carrier = 44
let f_carrier = frequency[carrier]
if abs(f_carrier - 2.44e9) gt 1
  echo "ERROR: sweep point $&carrier is at $&f_carrier Hz, not 2.44 GHz"
  quit 1
end
let nf = nf_db[carrier]
echo "nf_db = $&nf"

* write the curve
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata noise_curve.txt nf_db
.endc
.end
