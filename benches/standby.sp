lna standby current
.option num_threads=1
.include cells/lna_top.spice
.include benches/bench_parts.spice

* supplies
* Every supply and the enable source start at 0 V and ramp with vdd, so the transient starts from a
* trivial operating point. en_level is the enable source's share of vdd, 0 for standby.
.param tramp=1u en_level=0
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vmix vddm 0 pwl(0 0 {tramp} {vdd})
viref vsupi 0 pwl(0 0 {tramp} {vdd})
ven endrv 0 pwl(0 0 {tramp} {en_level*vdd})
ren endrv en 1k

* amplifier and its loads
vs vsrc 0 0
rs vsrc rfin 50
xdut rfin rfout vdd 0 en iref nw lowgain lowpower lna_top
xmix rfout vddm mixer_load
xiref irefsrc vsupi iref_source
vsense irefsrc iref 0

.control
tran 10n 8u 0 20n

* average the supply current over two windows after settling
let idd_late = 1
let iref_late = -1
let idd_early = 1
let iref_early = -1
let iref_v = -1
let vdd_v = -1
meas tran idd_late avg i(vdd) from=7u to=8u
meas tran iref_late avg i(vsense) from=7u to=8u
meas tran idd_early avg i(vdd) from=6u to=7u
meas tran iref_early avg i(vsense) from=6u to=7u
meas tran iref_v avg v(iref) from=7u to=8u
meas tran vdd_v avg v(vdd) from=7u to=8u

* fail on a measure that did not complete
if idd_late gt 0 | iref_late lt 0 | idd_early gt 0 | iref_early lt 0 | iref_v lt 0 | vdd_v lt 0
  echo "ERROR: standby measure did not complete"
  quit 1
end

* fail on a reference pin outside the rails
if iref_v gt vdd_v
  echo "ERROR: iref at $&iref_v V is outside the rails"
  quit 1
end

* fail on a current still moving between the two windows
let idd_ua = (iref_late - idd_late)*1e6
let idd_early_ua = (iref_early - idd_early)*1e6
if abs(idd_ua - idd_early_ua) gt 0.1 + 0.02*idd_ua
  echo "ERROR: standby current moved from $&idd_early_ua to $&idd_ua uA and has not settled"
  quit 1
end
let iref_ua = iref_late*1e6
echo "idd_ua = $&idd_ua"
echo "iref_v = $&iref_v"
echo "iref_ua = $&iref_ua"
.endc
.end
