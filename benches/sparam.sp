lna s-parameters with 50 ohm ports
.option num_threads=1
.include cells/lna_top.spice
.include benches/bench_parts.spice

* supplies
vdd vdd 0 {vdd}
viref vsupi 0 {vdd}
ven en 0 {vdd}

* mode pins
* lowgain and lowpower are deck parameters of 0 or 1, so that every mode runs this same deck
.param lowgain=0 lowpower=0
vlowgain lowgain 0 {lowgain*vdd}
vlowpower lowpower 0 {lowpower*vdd}

* ports
* rfin sits at ground through Lsh, so its port needs no block
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
xdut rfin rfout vdd 0 en iref nw lowgain lowpower lna_top
xiref irefsrc vsupi iref_source
vsense irefsrc iref 0

* output dc block
* rfout sits at vdd through Ld. The 200 um square MIM (about 80 pF) is 0.8 ohm at 2.44 GHz and
* 20 ohm at 0.1 GHz, and stays in the measured two-port.
xblk rfout pout sky130_fd_pr__cap_mim_m3_1 w=200 l=200
vp2 pout 0 dc 0 ac 1 portnum 2 z0 50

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

* sweep in 5 MHz steps
* This puts 17 points from 2.40 to 2.48 GHz, both edges included
sp lin 3981 0.1e9 20e9
let points = length(frequency)
if points ne 3981
  echo "ERROR: sp sweep returned $&points points"
  quit 1
end

* write the two-port
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata sparam.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
