charged-device-model discharge
* Gear integration and reltol=3e-3 as in the human-body-model bench, whose discharges stall without them.
.option num_threads=1 reltol=3e-3 method=gear
.include cells/lna_top.spice
.include benches/hbm_scr_model.spice

* tester waveform
* The field-induced test is reduced to a two-pole RLC: the charged capacitance ccdm, the pogo
* pin's lcdm and the spark and probe resistance rcdm, fitted so that the current into a short
* meets ANSI/ESDA/JEDEC JS-002 (Charged Device Model, Device Level), the waveform table for
* the small verification module at the 500 V test condition. No quotable copy of that table
* was found, so its peak current, rise time and full width at half maximum and their
* tolerances are not entered, the RLC is not fitted, and the deck stops until both are.
* ipeak and ipeak_tolerance are in A, rise_min, rise_max, fwhm and fwhm_tolerance in s.
.param polarity=1 charge=500
.param ccdm=0 lcdm=0 rcdm=0
.param ipeak=0 ipeak_tolerance=0 rise_min=0 rise_max=0 fwhm=0 fwhm_tolerance=0
.csparam ipeak_target={ipeak}
.csparam ipeak_band={ipeak_tolerance}
.csparam rise_low={rise_min}
.csparam rise_high={rise_max}
.csparam fwhm_target={fwhm}
.csparam fwhm_band={fwhm_tolerance}

* unpowered amplifier
* Every pin but the pad belongs to the charged body, so each floats on vss through 1 Gohm.
xdut rfin rfout vdd vss en iref nw vss vss lna_top
ren en vss 1g
riref iref vss 1g
rrfout rfout vss 1g
rvdd vdd vss 1g

* SCR regenerative path
xregen rfin nw vss scr_regen

* discharge of vss and vdd through the pad
* An uncharged ccdm behind a source that steps to the test voltage is the charged body, so the
* operating point stays that of the unpowered chip. The step takes 1 ps, far under any rise
* that the table allows.
vcharge plate 0 pwl(0 0 1p {charge*polarity})
ccharge plate vss {ccdm}
lpogo rfin pin {lcdm}
rspark pin 0 {rcdm}

* the same network into a short
vcharge_short plate_short 0 pwl(0 0 1p {charge*polarity})
ccharge_short plate_short body_short {ccdm}
lpogo_short body_short pin_short {lcdm}
rspark_short pin_short 0 {rcdm}

.control
set failed = 0
set wr_singlescale
set wr_vecnames
set numdgt=6
set modes = ( pos neg )
set signs = ( 1 -1 )

* stop until the standard's figures and the fit are entered
let fit = @ccharge[capacitance] * @lpogo[inductance] * @rspark[resistance]
let targets = ipeak_target * ipeak_band * rise_high * fwhm_target * fwhm_band
if fit le 0 | targets le 0 | rise_low lt 0 | rise_low ge rise_high
  echo "ERROR: the JS-002 small-module waveform at 500 V and the RLC fitted to it are not entered"
  quit 1
end

* kit junctions of esd_scr, corrected as in the human-body-model bench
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

foreach index 1 2
  set mode = $modes[$index]
  set sign = $signs[$index]
  set mode_ok = 1
  alterparam polarity = $sign
  reset

  * correct the kit junctions and check that each one took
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
      set mode_ok = 0
    end
  end

  destroy all
  tran 1p 10n 0 1p

  * take fresh values, so a failed run leaves none of the mode before
  let tend = 0
  let pad_peak = -1
  let gate_peak = -1
  let ishort_peak = -1
  let t10 = -1
  let t90 = -1
  let t50_rise = -1
  let t50_fall = -1
  let tend = time[length(time)-1]

  * peaks as magnitudes
  let pad_v = v(rfin) - v(vss)
  let gate_v = v(xdut.g) - v(xdut.s)
  let pad_peak = vecmax(abs(pad_v))
  let gate_peak = vecmax(abs(gate_v))

  * current into the short, its rise and its width at half maximum
  let ishort = i(lpogo_short)*$sign
  let ishort_peak = vecmax(ishort)
  let ishare = ishort/ishort_peak
  meas tran t10 when ishare=0.1 rise=1
  meas tran t90 when ishare=0.9 rise=1
  meas tran t50_rise when ishare=0.5 rise=1
  meas tran t50_fall when ishare=0.5 fall=1
  let rise_s = t90 - t10
  let width_s = t50_fall - t50_rise

  * fail a run that stopped early, measured nothing, or missed the standard's waveform
  if tend lt 9.99e-9 | pad_peak lt 0 | gate_peak lt 0 | t10 lt 0 | t90 le t10 | t50_rise lt 0 | t50_fall le t50_rise
    echo "ERROR: cdm $mode did not complete"
    set mode_ok = 0
  else
    if abs(ishort_peak - ipeak_target) gt ipeak_band | rise_s lt rise_low | rise_s gt rise_high | abs(width_s - fwhm_target) gt fwhm_band
      echo "ERROR: cdm $mode gave $&ishort_peak A into the short, rising in $&rise_s s, $&width_s s wide"
      set mode_ok = 0
    end
    echo "cdm $mode: pad $&pad_peak V, gate $&gate_peak V, short $&ishort_peak A, rise $&rise_s s, width $&width_s s"

    * write the waveforms on a coarser grid
    * Steps of 5 ps to 2 ns and 50 ps to the end. The peaks above come from the full run.
    set tran_plot = $curplot
    setplot new
    let step = vector(561)
    let late = (step - 400 + abs(step - 400))/2
    let time = 5e-12*step + 45e-12*late
    setscale time
    let pad_v = interpolate({$tran_plot}.pad_v)
    let gate_v = interpolate({$tran_plot}.gate_v)
    let ishort = interpolate({$tran_plot}.ishort)
    wrdata cdm_{$mode}.txt pad_v gate_v ishort
    setplot $tran_plot
  end

  if $mode_ok eq 1
    echo "pad_peak_{$mode}_v = $&pad_peak"
    echo "gate_peak_{$mode}_v = $&gate_peak"
  else
    set failed = 1
  end
end

if $failed eq 1
  quit 1
end
.endc
.end
