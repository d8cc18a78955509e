lna standby current
.option num_threads=1
.include cells/lna_top.spice
.include benches/bench_parts.spice

* supplies
* Every supply, the enable source and the mode pins start at 0 V and ramp with vdd, so the transient
* starts from a trivial operating point. en_level is the enable source's share of vdd, 0 for standby.
.param tramp=1u en_level=0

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
tran 10n 8u 0 20n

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
  meas tran idd_late avg i(vdd_$copy) from=7u to=8u
  meas tran iref_late avg i(vsense_$copy) from=7u to=8u
  let pin_current = i(vlowgain_$copy) + i(vlowpower_$copy)
  meas tran pins_late avg pin_current from=7u to=8u
  meas tran idd_early avg i(vdd_$copy) from=6u to=7u
  meas tran iref_early avg i(vsense_$copy) from=6u to=7u
  meas tran pins_early avg pin_current from=6u to=7u
  meas tran iref_v avg v(iref_$copy) from=7u to=8u
  meas tran vdd_v avg v(vdd_$copy) from=7u to=8u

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
