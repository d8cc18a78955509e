lna noise figure at 2.44 GHz
.option num_threads=1
.include cells/lna_top.spice
.include benches/bench_parts.spice

* supplies
vdd vdd 0 {vdd}
vmix vddm 0 {vdd}
viref vsupi 0 {vdd}
ven en 0 {vdd}

* source at 290 K
vs vsrc 0 dc 0 ac 1
rs vsrc rfin 50 temp=16.85
xdut rfin rfout vdd 0 en iref nw lna_top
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

* input-referred noise over the source's own 4kT0R gives F
noise v(xmix.gp) vs lin 1 2.44e9 2.44e9 1
setplot noise1
let f_lin = inoise_spectrum^2/(4*1.380649e-23*290*50)
if f_lin lt 1
  echo "ERROR: noise factor $&f_lin below 1"
  quit 1
end
let nf = 10*log10(f_lin)
echo "nf_db = $&nf"
.endc
.end
