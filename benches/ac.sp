lna voltage gain at 2.44 GHz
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

* source and load
vs vsrc 0 dc 0 ac 1
rs vsrc rfin 50
xdut rfin rfout vdd 0 en iref nw lowgain lowpower lna_top
xmix rfout vddm mixer_load
xiref irefsrc vsupi iref_source
vsense irefsrc iref 0

.control
* operating point
op
let iref_v = v(iref)
let iref_ua = i(vsense)*1e6
let vcas_v = v(xdut.xdie.vcas)
let vds_m1_v = v(xdut.xdie.xcore_x) - v(xdut.xdie.xcore_sm)
let idd_ma = -i(vdd)*1e3
let vdd_v = v(vdd)
let lowgain_high = v(lowgain) gt 0.5*v(vdd)
set lowgain_high = $&lowgain_high

* fail on a reference pin outside the rails
if iref_v le 0 | iref_v ge vdd_v
  echo "ERROR: iref at $&iref_v V is outside the rails"
  quit 1
end
echo "iref_v = $&iref_v"
echo "iref_ua = $&iref_ua"
echo "vcas_v = $&vcas_v"
echo "vds_m1_v = $&vds_m1_v"
echo "idd_ma = $&idd_ma"

* gain from the available source voltage
ac lin 81 2.0e9 2.9e9
let gain = vdb(xmix.gp) - vdb(vsrc) + 6.0206
let gain_at_f0 = -1000
meas ac gain_at_f0 find gain at=2.44e9
if gain_at_f0 le -999
  echo "ERROR: gain measure did not complete"
  quit 1
end
echo "gain_db = $&gain_at_f0"

* rerun in low gain for the step
* Only the default-mode run prints the step. It reruns the op and ac with lowgain = 1 through
* alterparam and reset, and quits if the mode pin did not follow or the measure failed.
if $lowgain_high eq 0
  set gain_default = $&gain_at_f0
  alterparam lowgain = 1
  reset
  op
  let lowgain_now = v(lowgain)
  if lowgain_now lt 0.5*v(vdd)
    echo "ERROR: lowgain pin at $&lowgain_now V after the rerun, the mode did not change"
    quit 1
  end
  ac lin 81 2.0e9 2.9e9
  let gain_low = vdb(xmix.gp) - vdb(vsrc) + 6.0206
  let gain_low_at_f0 = -1000
  meas ac gain_low_at_f0 find gain_low at=2.44e9
  if gain_low_at_f0 le -999
    echo "ERROR: low-gain gain measure did not complete"
    quit 1
  end
  let gain_step_db = $gain_default - gain_low_at_f0
  echo "gain_low_db = $&gain_low_at_f0"
  echo "gain_step_db = $&gain_step_db"
end
.endc
.end
