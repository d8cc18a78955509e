lna supply power
.option num_threads=1

* Gear integration with steps of 0.2 ns or less, because longer steps, or trapezoidal integration, let
* numerical noise in the SCR's trigger string grow from 1e-17 V until the step collapses to femtoseconds
.option method=gear
.include cells/lna_top.spice
.include benches/bench_parts.spice

* supplies
vdd vdd 0 {vdd}
vmix vddm 0 {vdd}
viref vsupi 0 {vdd}

* enable through a driver's output resistance
ven endrv 0 {vdd}
ren endrv en 1k

* mode pins
* lowgain and lowpower are deck parameters of 0 or 1, so that every mode runs this same deck
.param lowgain=0 lowpower=0
vlowgain lowgain 0 {lowgain*vdd}
vlowpower lowpower 0 {lowpower*vdd}

* source and load
vs vsrc 0 dc 0
rs vsrc rfin 50
xdut rfin rfout vdd 0 en iref nw lowgain lowpower lna_top
xmix rfout vddm mixer_load
xiref irefsrc vsupi iref_source
vsense irefsrc iref 0

.control
* correct the kit junctions of esd_scr
* With the trigger string widened to 480 um2 a junction, the kit's picohm series resistance stalls this
* transient at slow_cold. Each is set to the kit's 600 or 981 ohm um2, and the sidewall capacitance is folded
* into the bottom junction's, as in the function and human-body-model benches. C_scr at 0 V is unchanged.
* The junctions are found by their model under the die, because extraction renumbers every device, and the
* list must hold as many as the netlist.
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

* operating point
op
let iref_op_v = v(iref)
let vdd_v = v(vdd)
if iref_op_v le 0 | iref_op_v ge vdd_v
  echo "ERROR: iref at $&iref_op_v V is outside the rails at the operating point"
  quit 1
end

* settle, then average over the last 400 ns
tran 1n 1.2u 0 0.2n
let pdc = -1
let pdc_early = -1
let iref_low = -1
let iref_high = 1e3
let vdd_avg = -1
let supply_a = -i(vdd) + i(vsense)
let supply_w = supply_a*v(vdd)
meas tran pdc avg supply_w from=0.8u to=1.2u
meas tran pdc_early avg supply_w from=0.4u to=0.8u
meas tran iref_low min v(iref) from=0.8u to=1.2u
meas tran iref_high max v(iref) from=0.8u to=1.2u
meas tran vdd_avg avg v(vdd) from=0.8u to=1.2u
if pdc le 0 | pdc_early le 0 | iref_low lt 0 | iref_high gt 999 | vdd_avg le 0
  echo "ERROR: a supply power measure did not complete"
  quit 1
end

* fail on a reference pin outside the rails
if iref_low le 0 | iref_high ge vdd_avg
  echo "ERROR: iref spans $&iref_low to $&iref_high V, outside the rails"
  quit 1
end

* The window only counts once the current has stopped moving, so a drift of more than 1 % between
* the two windows means the bias had not settled
let drift = abs(pdc - pdc_early)/pdc
if drift gt 0.01
  echo "ERROR: supply power still moves by $&drift of its value"
  quit 1
end

let iref_ua = i(vsense)[length(time)-1]*1e6
let idd_ma = -i(vdd)[length(time)-1]*1e3
let pdc_mw = pdc*1e3
echo "iref_v = $&iref_high"
echo "iref_ua = $&iref_ua"
echo "idd_ma = $&idd_ma"
echo "pdc_mw = $&pdc_mw"
.endc
.end
