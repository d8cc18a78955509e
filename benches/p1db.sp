lna input compression in power steps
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

* stepped carrier
* Seven 2 dB steps of 20 cycles from -18 dBm available. The stage compresses by 1 dB near
* -8.5 dBm at tt, between the fifth and sixth steps, and the first step is compressed by
* only 0.06 dB. The carrier starts at t0 = 170 ns, after the gate bias has settled through
* Rbias (about 165 ns).
.param f0=2.44e9 t0=170n cycles=20 steps=7 stepdb=2 pin0=-18
* Low gain moves every step up by lowgain_shift dB, so the steps span its P1dB near 0 dBm. pin0 stays a
* plain number because the model reads it from this line.
.param lowgain_shift=10
.param amp0={sqrt(8*50*1e-3*pow(10, (pin0 + lowgain_shift*lowgain)/10))}
bsrc vsrc 0 v = (time >= t0 ? 1 : 0) * amp0 * pow(10, min(floor((time - t0)*f0/cycles), steps - 1)*stepdb/20) * sin(2*pi*f0*(time - t0))
rs vsrc rfin 50

* amplifier and mixer load
xdut rfin rfout vdd 0 en iref nw lowgain lowpower lna_top
xmix rfout vddm mixer_load
xiref irefsrc vsupi iref_source
vsense irefsrc iref 0

.control
* correct the kit junctions of esd_scr
* The kit's picohm series resistance stalls this transient near the last step once the tank is detuned.
* Each is set to the kit's 600 or 981 ohm um2, and the sidewall capacitance is folded into the bottom
* junction's, as in the function, power and human-body-model benches. C_scr at 0 V is unchanged.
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
