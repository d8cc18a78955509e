lna noise penalty of the pad protection
.option num_threads=1
.include cells/lna_top.spice
.include cells/lna_top_noesd.spice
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

* with pad protection, source at 290 K
vs1 vsrc1 0 dc 0 ac 1
rs1 vsrc1 rfin1 50 temp=16.85
xdut1 rfin1 rfout1 vdd 0 en iref1 nw lowgain lowpower lna_top
xmix1 rfout1 vddm mixer_load
xiref1 iref1 vsupi iref_source

* without pad protection, same source and load
vs2 vsrc2 0 dc 0 ac 1
rs2 vsrc2 rfin2 50 temp=16.85
xdut2 rfin2 rfout2 vdd 0 en iref2 lowgain lowpower lna_top_noesd
xmix2 rfout2 vddm mixer_load
xiref2 iref2 vsupi iref_source

.control
* operating point
op
let vdd_v = v(vdd)
let iref1_v = v(iref1)
let iref2_v = v(iref2)
if iref1_v le 0 | iref1_v ge vdd_v | iref2_v le 0 | iref2_v ge vdd_v
  echo "ERROR: iref at $&iref1_v V and $&iref2_v V, one is outside the rails"
  quit 1
end

* noise spectra
* The runs leave their spectra in plots noise1 and noise2
noise v(xmix1.gp) vs1 lin 1 2.44e9 2.44e9 1
noise v(xmix2.gp) vs2 lin 1 2.44e9 2.44e9 1
if length(noise1.inoise_spectrum) ne 1 | length(noise2.inoise_spectrum) ne 1
  echo "ERROR: a noise run did not complete"
  quit 1
end

* noise factors against the source's 4kT0R
let f_esd = noise1.inoise_spectrum^2/(4*1.380649e-23*290*50)
let f_bare = noise2.inoise_spectrum^2/(4*1.380649e-23*290*50)
if f_esd lt 1 | f_bare lt 1
  echo "ERROR: noise factor $&f_esd with the clamp or $&f_bare without it is below 1"
  quit 1
end
let nf = 10*log10(f_esd)
let nf_noesd = 10*log10(f_bare)
echo "nf_db = $&nf"
echo "nf_noesd_db = $&nf_noesd"

* penalty
let penalty = nf - nf_noesd
echo "penalty_db = $&penalty"
.endc
.end
