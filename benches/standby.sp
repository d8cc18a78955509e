lna standby current
.option num_threads=1
.include cells/lna_top.spice
.include benches/bench_parts.spice

* supplies
* Every supply, the enable source and the mode pins start at 0 V and ramp with vdd, so the transient
* starts from a trivial operating point. en_level is the enable source's share of vdd, 0 for standby.
* The 8 us ramp is more than six times the rail clamp's trigger RC at every corner, so the clamp stays off
* as it does on a slow supply ramp. At 1 us it fired briefly during the ramp.
.param tramp=8u en_level=0

* one copy of the IP for each combination of the mode pins
* Each copy has its own supplies, so that one transient gives every combination's current.
.subckt standby_copy vdd lowgain lowpower irefsrc iref
vmix vddm 0 pwl(0 0 {tramp} {vdd})
viref vsupi 0 pwl(0 0 {tramp} {vdd})
ven endrv 0 pwl(0 0 {tramp} {en_level*vdd})
ren endrv en 1k
vs vsrc 0 0
rs vsrc rfin 50
xdut rfin rfout vdd 0 en iref nw lowgain lowpower lna_top
xmix rfout vddm mixer_load
xiref irefsrc vsupi iref_source
.ends standby_copy

* default mode
vdd_default vdd_default 0 pwl(0 0 {tramp} {vdd})
vlowgain_default lowgain_default 0 0
vlowpower_default lowpower_default 0 0
vsense_default irefsrc_default iref_default 0
xdefault vdd_default lowgain_default lowpower_default irefsrc_default iref_default standby_copy

* low gain
vdd_lowgain vdd_lowgain 0 pwl(0 0 {tramp} {vdd})
vlowgain_lowgain lowgain_lowgain 0 pwl(0 0 {tramp} {vdd})
vlowpower_lowgain lowpower_lowgain 0 0
vsense_lowgain irefsrc_lowgain iref_lowgain 0
xlowgain vdd_lowgain lowgain_lowgain lowpower_lowgain irefsrc_lowgain iref_lowgain standby_copy

* low power
vdd_lowpower vdd_lowpower 0 pwl(0 0 {tramp} {vdd})
vlowgain_lowpower lowgain_lowpower 0 0
vlowpower_lowpower lowpower_lowpower 0 pwl(0 0 {tramp} {vdd})
vsense_lowpower irefsrc_lowpower iref_lowpower 0
xlowpower vdd_lowpower lowgain_lowpower lowpower_lowpower irefsrc_lowpower iref_lowpower standby_copy

* both modes
vdd_both vdd_both 0 pwl(0 0 {tramp} {vdd})
vlowgain_both lowgain_both 0 pwl(0 0 {tramp} {vdd})
vlowpower_both lowpower_both 0 pwl(0 0 {tramp} {vdd})
vsense_both irefsrc_both iref_both 0
xboth vdd_both lowgain_both lowpower_both irefsrc_both iref_both standby_copy

.control

* series resistance of the kit junctions
* The kit writes these junctions' series resistance in picohms, which left the transient stuck on a time step
* too small at 125 C once the trigger string was drawn as fingers. Each copy's junctions take 600 and 981 ohm um2
* instead, as in the discharge benches; they carry no current in standby. The count starts at 0, so that the
* deck stops when a copy's junctions are not found.
listing e > listing.txt
foreach copy default lowgain lowpower both
  set junction_count = 0
  set junction_models = ( `python3 $ROOT/lna/junctions.py listing.txt cells.spice --scope .x$copy --print models` )
  set junction_series = ( `python3 $ROOT/lna/junctions.py listing.txt cells.spice --scope .x$copy --print series` )
  set junction_indices = ( `python3 $ROOT/lna/junctions.py listing.txt cells.spice --scope .x$copy --print indices` )
  set junction_count = `python3 $ROOT/lna/junctions.py listing.txt cells.spice --scope .x$copy --print count`
  if $junction_count eq 0
    echo "ERROR: no kit junction was found under copy $copy"
    quit 1
  end
  foreach junction $junction_indices
    set model = @$junction_models[$junction]
    let rs_now = -1
    altermod {$model}[rs] = $junction_series[$junction]
    let rs_now = {$model}[rs]
    if rs_now ne $junction_series[$junction]
      echo "ERROR: kit junction $junction of copy $copy was not corrected"
      quit 1
    end
  end
  echo "set the series resistance of $junction_count kit junctions of copy $copy"
end

tran 10n 15u 0 20n

let idd_ua = -1
let vdd_v = -1
foreach copy default lowgain lowpower both

  * average the supply current over two windows after settling
  let idd_late = 1
  let iref_late = -1
  let pins_late = 10
  let idd_early = 1
  let iref_early = -1
  let pins_early = 10
  let iref_v = -1
  let vdd_v = -1
  meas tran idd_late avg i(vdd_$copy) from=14u to=15u
  meas tran iref_late avg i(vsense_$copy) from=14u to=15u
  let pin_current = i(vlowgain_$copy) + i(vlowpower_$copy)
  meas tran pins_late avg pin_current from=14u to=15u
  meas tran idd_early avg i(vdd_$copy) from=13u to=14u
  meas tran iref_early avg i(vsense_$copy) from=13u to=14u
  meas tran pins_early avg pin_current from=13u to=14u
  meas tran iref_v avg v(iref_$copy) from=14u to=15u
  meas tran vdd_v avg v(vdd_$copy) from=14u to=15u

  * fail on a measure that did not complete
  if idd_late gt 0 | iref_late lt 0 | pins_late gt 1 | idd_early gt 0 | iref_early lt 0 | pins_early gt 1 | iref_v lt 0 | vdd_v lt 0
    echo "ERROR: standby measure of copy $copy did not complete"
    quit 1
  end

  * fail on a reference pin outside the rails
  if iref_v gt vdd_v
    echo "ERROR: iref of copy $copy at $&iref_v V is outside the rails"
    quit 1
  end

  * fail on a current still moving between the two windows
  * The mode pins' own current counts, because a driven pin feeds the IP as vdd does.
  let copy_ua = (iref_late - idd_late - pins_late)*1e6
  let copy_early_ua = (iref_early - idd_early - pins_early)*1e6
  if abs(copy_ua - copy_early_ua) gt 0.1 + 0.02*copy_ua
    echo "ERROR: standby current of copy $copy moved from $&copy_early_ua to $&copy_ua uA and has not settled"
    quit 1
  end
  let iref_ua = iref_late*1e6
  echo "idd_{$copy}_ua = $&copy_ua"
  echo "iref_{$copy}_v = $&iref_v"
  echo "iref_{$copy}_ua = $&iref_ua"

  * keep the largest
  if copy_ua gt idd_ua
    let idd_ua = copy_ua
  end
end

if idd_ua lt 0
  echo "ERROR: no standby current was measured"
  quit 1
end
echo "idd_ua = $&idd_ua"
.endc
.end
