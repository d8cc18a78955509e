rail clamp standby current
.option num_threads=1

* clamp on a slowly ramped supply
* The supply rises over 10 us, far slower than the trigger RC, so the clamp stays off and the
* current after settling is leakage alone
xclamp vdd 0 rail_clamp
vsupply vdd 0 pwl(0 0 10u {vdd})

.control
let idd_ua = -1

* settle then average the supply current
tran 20n 20u
meas tran iavg avg i(vsupply) from=18u to=20u
meas tran vend find v(vdd) at=20u
let idd_ua = -iavg*1e6

* report a fresh value at full supply only
if idd_ua lt 0 | vend lt 1.5
  echo "ERROR: clamp_leak measure failed"
  quit 1
end
echo "idd_ua = $&idd_ua"
.endc
.end
