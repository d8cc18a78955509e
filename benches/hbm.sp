human-body-model discharge
.option num_threads=1
.include cells/lna_top.spice
.include benches/hbm_scr_model.spice

* discharge modes
* A grounded rail has 1 mohm to ground and a floating one 1 Gohm, chosen per mode by alterparam
.param polarity=1 rvss=1m rvdd=1g

* unpowered amplifier
xdut rfin rfout vdd vss en iref lna_top
renable en vss 100k
riref iref vss 1g
rload rfout vdd 10k
rvss vss 0 {rvss}
rvdd vdd 0 {rvdd}

* SCR regenerative path on the well node
xregen rfin xdut.nw vss scr_regen

* HBM network
* An uncharged 100 pF behind a 2 kV step is the charged capacitor, and the operating point stays that of the
* unpowered chip. The 7.5 uH series coil sets the current rise.
vcharge charge 0 pwl(0 0 0.1n {2000*polarity})
chbm charge c1 100p
lhbm c1 c2 7.5u
rhbm c2 rfin 1.5k

.control
let modes = 4

* run each mode alone
foreach mode ps ns pd nd
  if $mode eq ps
    alterparam polarity = 1
    alterparam rvss = 1m
    alterparam rvdd = 1g
  end
  if $mode eq ns
    alterparam polarity = -1
    alterparam rvss = 1m
    alterparam rvdd = 1g
  end
  if $mode eq pd
    alterparam polarity = 1
    alterparam rvss = 1g
    alterparam rvdd = 1m
  end
  if $mode eq nd
    alterparam polarity = -1
    alterparam rvss = 1g
    alterparam rvdd = 1m
  end
  reset
  destroy all
  tran 0.1n 200n 0 0.2n
  let tend = time[length(time)-1]
  let pad_peak = -1e9
  let gate_peak = -1e9
  let ipeak = -1e9
  let sign = 1

  * measure against the mode's rail
  if $mode eq ps | $mode eq ns
    let padv = v(rfin) - v(vss)
  else
    let padv = v(rfin) - v(vdd)
  end
  let gatev = v(xdut.g) - v(vss)
  if $mode eq ns | $mode eq nd
    let sign = -1
  end
  let padv = padv*sign
  let gatev = gatev*sign
  let ihbm = i(lhbm)*sign
  meas tran pad_peak max padv
  meas tran gate_peak max gatev
  meas tran ipeak max ihbm
  meas tran trise10 when ihbm=0.1*ipeak rise=1
  meas tran trise90 when ihbm=0.9*ipeak rise=1

  * report a mode only when its run completed and every measure is fresh
  if tend ge 199.9e-9 & pad_peak gt -1e8 & gate_peak gt -1e8 & ipeak gt 0
    let rise_ns = (trise90 - trise10)*1e9
    echo "pad_peak_{$mode}_v = $&pad_peak"
    echo "gate_peak_{$mode}_v = $&gate_peak"
    echo "ipeak_{$mode}_a = $&ipeak"
    echo "rise_{$mode}_ns = $&rise_ns"
  else
    echo "ERROR: hbm mode $mode failed"
  end
end
.endc
.end
