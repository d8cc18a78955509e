lna mode changes under a tone
.option num_threads=1

* Trapezoidal integration with steps of at most 40 ps, a tenth of a cycle. Gear at a trtol of 1, as in the
* function bench, took five times as long at tt and read the gain 0.08 dB higher in low gain and 0.26 dB
* higher in the other modes, the same within 0.02 dB after each edge but its first window, so the settling
* it gives is the same.
.include cells/lna_top.spice
.include benches/bench_parts.spice

* timing
* lowgain rises at t1 and falls one segment later, then lowpower does the same. Two short runs after the
* steps hold one pin high from the operating point, and give each mode's settled gain.
.param f0=2.44e9 t1=300n tseg=800n tedge=1n thold=130n
.param tstop={t1 + 4*tseg}
.csparam tstop={tstop} thold={thold} vdd_level={vdd}
* -40 dBm available from 50 ohm is 6.325 mV peak open-circuit
.param vtone=6.325m

* supplies
vdd vdd 0 {vdd}
vmix vddm 0 {vdd}
viref vsupi 0 {vdd}
ven en 0 {vdd}

* mode pins through a driver's output resistance
* This bench steps both pins itself, so the lowgain and lowpower parameters of the other benches are not used.
vlgdrv lgdrv 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t1+tseg} {vdd} {t1+tseg+tedge} 0)
rlg lgdrv lowgain 1k
vlpdrv lpdrv 0 pwl(0 0 {t1+2*tseg} 0 {t1+2*tseg+tedge} {vdd} {t1+3*tseg} {vdd} {t1+3*tseg+tedge} 0)
rlp lpdrv lowpower 1k

* tone through 50 ohm from the start
vs vsrc 0 dc 0 sin(0 {vtone} {f0} 0 0 0)
rs vsrc rfin 50

* amplifier, mixer load and reference
xdut rfin rfout vdd 0 en iref nw lowgain lowpower lna_top
xmix rfout vddm mixer_load
xiref irefsrc vsupi iref_source
vsense irefsrc iref 0

.save v(vsrc) v(xmix.gp) v(lowgain) v(lowpower) v(iref) v(vdd) i(vsense)

.control
* correct the kit junctions of esd_scr
* The kit's picohm series resistance is set to 600 or 981 ohm um2 and the sidewall capacitance folded into the
* bottom junction's, as in the function and overdrive benches. C_scr at 0 V is unchanged.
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
  let cjsw_now = -1
  let cj_old = {$model}[cj]
  let cj_new = cj_old + {$model}[cjsw]*{$device}[pj]/{$device}[area]
  altermod {$model}[cj] = $&cj_new
  altermod {$model}[cjsw] = 0
  altermod {$model}[rs] = $junction_series[$junction]
  let rs_now = {$model}[rs]
  let cjsw_now = {$model}[cjsw]
  if cj_old le 0 | rs_now ne $junction_series[$junction] | cjsw_now ne 0
    echo "ERROR: kit junction $junction_devices[$junction] was not corrected"
    quit 1
  end
end

* mode steps
tran 20p $&tstop 0 40p
let tend = 0
let tend = time[length(time) - 1]
if tend lt tstop - 1e-12
  echo "ERROR: transient stopped at $&tend s"
  quit 1
end

* reference pin against the rails at the end
let iref_v = v(iref)[length(time) - 1]
let iref_ua = i(vsense)[length(time) - 1]*1e6
let vdd_v = v(vdd)[length(time) - 1]
if iref_v le 0 | iref_v ge vdd_v
  echo "ERROR: iref at $&iref_v V is outside the rails"
  quit 1
end
echo "iref_end_v = $&iref_v"

* waveforms for the post script
* It finds each edge where its pin crosses half of vdd, and times the gain's settling from there.
set wr_singlescale
set wr_vecnames
set numdgt=10
let vsource = v(vsrc)
let vmixer = v(xmix.gp)
let vlowgain = v(lowgain)
let vlowpower = v(lowpower)
let vsupply = v(vdd)
wrdata modestep.txt vsource vmixer vlowgain vlowpower vsupply

* settled gain of each mode from its own operating point
* The drivers are altered in place, because reset would reload the kit junctions uncorrected.
* lowpower's own steps start long after thold.
alter @vlgdrv[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
tran 20p $&thold 0 40p
let hold_end = 0
let hold_end = time[length(time) - 1]
let hold_pin = v(lowgain)[0]
if hold_end lt thold - 1e-12 | hold_pin lt 0.9*vdd_level
  echo "ERROR: the low-gain hold run stopped at $&hold_end s or its pin started at $&hold_pin V"
  quit 1
end
let vsource = v(vsrc)
let vmixer = v(xmix.gp)
wrdata modestep_lowgain.txt vsource vmixer

alter @vlgdrv[pwl] = [ 0 0 1 0 ]
alter @vlpdrv[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
tran 20p $&thold 0 40p
let hold_end = 0
let hold_end = time[length(time) - 1]
let hold_pin = v(lowpower)[0]
let hold_other = v(lowgain)[0]
if hold_end lt thold - 1e-12 | hold_pin lt 0.9*vdd_level | hold_other gt 0.1*vdd_level
  echo "ERROR: the low-power hold run stopped at $&hold_end s or its pins started at $&hold_pin and $&hold_other V"
  quit 1
end
let vsource = v(vsrc)
let vmixer = v(xmix.gp)
wrdata modestep_lowpower.txt vsource vmixer
.endc
.end
