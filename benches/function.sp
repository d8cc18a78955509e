lna whole circuit from power-up
.option num_threads=1

* Gear integration with steps of 0.2 ns or less, and a trtol of 1, which holds the carrier near 30 points
* a cycle where gear's own damping is small. Trapezoidal integration at the default trtol took steps longer
* than a tenth of a carrier cycle at fast_cold, too coarse for the gain measurement.
.option method=gear trtol=1
.include cells/lna_top.spice
.include benches/bench_parts.spice

* timing
* The 3 us ramp is eight times the clamp's RC at typical and six at slow_hot
.param tramp=3u ten=3.2u tstop=4.7u f0=2.44e9
* -40 dBm available from 50 ohm is 6.325 mV peak open-circuit
.param vtone=6.325m
.csparam tramp={tramp} tstop={tstop}

* supplies
* The mixer's and the reference source's supplies ramp with vdd, so iref stays inside the rails
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vmix vddm 0 pwl(0 0 {tramp} {vdd})
viref vsupi 0 pwl(0 0 {tramp} {vdd})

* enable through a driver's output resistance
ven endrv 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren endrv en 1k

* tone from the rise of en
vs vsrc 0 dc 0 sin(0 {vtone} {f0} {ten} 0 0)
rs vsrc rfin 50
xdut rfin rfout vdd 0 en iref nw lna_top
xmix rfout vddm mixer_load
xiref irefsrc vsupi iref_source
vsense irefsrc iref 0

.save v(vsrc) v(xmix.gp) v(en) v(vdd) v(iref) v(xdut.xdie.xclamp.gate) i(vsense)

.control
* correct the kit diodes of esd_scr
* The kit's picohm series resistance in these junctions stalls the supply ramp at fast_cold. Each is set to
* the kit's 600 or 981 ohm um2, and the sidewall capacitance is folded into the bottom junction's, as in the
* human-body-model bench. C_scr at 0 V is unchanged.
set diodes = ( xanode xcathode xtrig1 xtrig2 xtrig3 )
set kinds = ( pd2nw pw2nd pd2nw pd2nw pd2nw )
set models = ( pdiode ndiode pdiode pdiode pdiode )
set series = ( 600 981 600 600 600 )
foreach diode 1 2 3 4 5
  set model = @xdut.xdie.xesd.$diodes[$diode]:$models[$diode]
  set device = @d.xdut.xdie.xesd.$diodes[$diode].dsky130_fd_pr__diode_$kinds[$diode]_05v5
  let cj_old = -1
  let rs_now = -1
  let cj_old = {$model}[cj]
  let cj_new = cj_old + {$model}[cjsw]*{$device}[pj]/{$device}[area]
  altermod {$model}[cj] = $&cj_new
  altermod {$model}[cjsw] = 0
  altermod {$model}[rs] = $series[$diode]
  let rs_now = {$model}[rs]
  if cj_old le 0 | rs_now ne $series[$diode]
    echo "ERROR: kit diode $diodes[$diode] of esd_scr was not found or not corrected"
    quit 1
  end
end

* whole run
tran 20p $&tstop 0 0.2n

* clamp gate during the ramp
let clamp_gate_peak_v = -1
meas tran clamp_gate_peak_v max v(xdut.xdie.xclamp.gate) from=0 to=$&tramp
if clamp_gate_peak_v lt -0.5
  echo "ERROR: clamp gate measure did not complete"
  quit 1
end

* reference pin against the rails
* A 10 mV margin passes the open pin, which sits at its source's supply until en rises
let iref_above = 1e3
let iref_below = 1e3
let iref_from_vdd = v(iref) - v(vdd)
let iref_from_vss = -v(iref)
meas tran iref_above max iref_from_vdd from=0 to=$&tstop
meas tran iref_below max iref_from_vss from=0 to=$&tstop
if iref_above gt 999 | iref_below gt 999
  echo "ERROR: iref measure did not complete"
  quit 1
end
if iref_above gt 0.01 | iref_below gt 0.01
  echo "ERROR: iref leaves the rails by $&iref_above V above vdd or $&iref_below V below vss"
  quit 1
end

* figures at the end of the run
let last = length(time) - 1
let iref_v = v(iref)[last]
let iref_ua = i(vsense)[last]*1e6
let vdd_v = v(vdd)[last]
if iref_v le 0 | iref_v ge vdd_v
  echo "ERROR: iref at $&iref_v V is outside the rails with the bias on"
  quit 1
end
echo "clamp_gate_peak_v = $&clamp_gate_peak_v"
echo "iref_end_v = $&iref_v"
echo "iref_end_ua = $&iref_ua"

* waveforms for the post script
* It takes the gain from the last 20 carrier cycles, and wake_ns as the time from en's rise until the
* mixer input's amplitude, in blocks of four cycles, stays within 1 dB of that final value
set wr_singlescale
set wr_vecnames
set numdgt=10
let vsource = v(vsrc)
let vmixer = v(xmix.gp)
let venable = v(en)
wrdata function.txt vsource vmixer venable
.endc
.end
