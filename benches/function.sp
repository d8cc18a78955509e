lna whole circuit from power-up
.option num_threads=1

* Gear integration with steps of 0.2 ns or less, and a trtol of 1, which holds the carrier near 30 points
* a cycle where gear's own damping is small. Trapezoidal integration at the default trtol took steps longer
* than a tenth of a carrier cycle at fast_cold, too coarse for the gain measurement.
.option method=gear trtol=1
.include cells/lna_top.spice
.include benches/bench_parts.spice

* timing
* The 8 us ramp is eight times the clamp's RC at typical and six at slow_hot
.param tramp=8u ten=8.2u tstop=9.7u f0=2.44e9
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

* mode pins
* lowgain and lowpower are deck parameters of 0 or 1, so that every mode runs this same deck
.param lowgain=0 lowpower=0
vlowgain lowgain 0 {lowgain*vdd}
vlowpower lowpower 0 {lowpower*vdd}

* tone from the rise of en
vs vsrc 0 dc 0 sin(0 {vtone} {f0} {ten} 0 0)
rs vsrc rfin 50
xdut rfin rfout vdd 0 en iref nw lowgain lowpower lna_top
xmix rfout vddm mixer_load
xiref irefsrc vsupi iref_source
vsense irefsrc iref 0

.save v(vsrc) v(xmix.gp) v(en) v(vdd) v(iref) v(xdut.xdie.xclamp_gate) i(vsense)

.control
* correct the kit junctions of esd_scr
* The kit's picohm series resistance in these junctions stalls the supply ramp at fast_cold. Each is set to
* the kit's 600 or 981 ohm um2, and the sidewall capacitance is folded into the bottom junction's, as in the
* human-body-model bench. C_scr at 0 V is unchanged. The junctions are found by their model under the die,
* because extraction renumbers every device, and the list must hold as many as the netlist.
listing e > listing.txt
* ngspice lowercases the backquoted command, so a project path with capitals makes it fail and print
* nothing. The count starts at 0, so that the deck then stops instead of running uncorrected.
set junction_count = 0
set junction_models = ( `python3 $ROOT/lna/junctions.py listing.txt cells.spice --scope .xdie. --print models` )
set junction_devices = ( `python3 $ROOT/lna/junctions.py listing.txt cells.spice --scope .xdie. --print devices` )
set junction_series = ( `python3 $ROOT/lna/junctions.py listing.txt cells.spice --scope .xdie. --print series` )
set junction_indices = ( `python3 $ROOT/lna/junctions.py listing.txt cells.spice --scope .xdie. --print indices` )
set junction_count = `python3 $ROOT/lna/junctions.py listing.txt cells.spice --scope .xdie. --print count`
if $junction_count eq 0
  echo "ERROR: no kit junction of esd_scr was found under the die"
  quit 1
end
echo "correcting $junction_count kit junctions"
foreach junction $junction_indices
  set model = @$junction_models[$junction]
  set device = @$junction_devices[$junction]
  let cj_old = -1
  let rs_now = -1
  let cj_old = {$model}[cj]
  let cj_new = cj_old + {$model}[cjsw]*{$device}[pj]/{$device}[area]
  altermod {$model}[cj] = $&cj_new
  altermod {$model}[cjsw] = 0
  altermod {$model}[rs] = $junction_series[$junction]
  let rs_now = {$model}[rs]
  if cj_old le 0 | rs_now ne $junction_series[$junction]
    echo "ERROR: kit junction $junction_devices[$junction] was not corrected"
    quit 1
  end
end

* whole run
tran 20p $&tstop 0 0.2n

* clamp gate during the ramp
let clamp_gate_peak_v = -1
meas tran clamp_gate_peak_v max v(xdut.xdie.xclamp_gate) from=0 to=$&tramp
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
