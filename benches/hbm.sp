human-body-model discharge
* At the default reltol the PD discharge stalls at fast_cold. At 3e-3 the peaks at tt move by less than 0.2 %.
* With the bench SCR on the kit's emitter junctions the PD run at fast_cold stalls with gear, and with
* trapezoidal integration it finishes. Both methods give the same peaks within 0.05 V at the other corners.
.option num_threads=1 reltol=3e-3 method=trap
.include cells/lna_top.spice
.include benches/hbm_scr_model.spice

* discharge mode and rise
* A grounded rail has 1 mohm to ground and a floating one 1 Gohm. lhbm sets the current's 10 to 90 % rise.
.param polarity=1 rvss=1m rvdd=1g lhbm=8.904u tstop=600n
.csparam tstop={tstop}

* unpowered amplifier
xdut rfin rfout vdd vss en iref nw vss vss lna_top
ren en 0 1g
riref iref 0 1g
rrfout rfout 0 1g
rvss vss 0 {rvss}
rvdd vdd 0 {rvdd}

* SCR regenerative path
xregen rfin nw vss scr_regen

* HBM network
* An uncharged 100 pF behind a 2 kV source is the charged capacitor, so the operating point stays that of the
* unpowered chip. The source closes as a raised cosine over 1 ns. An ideal step starts dI/dt at its full value
* at once, which rings the 2.44 GHz pad tank and adds up to 3.6 V to the pad's peak, so the closing time stands for
* the tester's own bandwidth. With it, 1.413 uH gives a 2.0 ns rise and 8.904 uH a 10.0 ns rise into a short.
vcharge charge 0 pwl(0 0 0.125n {0.0381*2000*polarity} 0.25n {0.1464*2000*polarity} 0.375n {0.3087*2000*polarity}
+ 0.5n {0.5*2000*polarity} 0.625n {0.6913*2000*polarity} 0.75n {0.8536*2000*polarity}
+ 0.875n {0.9619*2000*polarity} 1n {2000*polarity})
chbm charge c1 100p
lhbm c1 c2 {lhbm}
rhbm c2 rfin 1.5k

* M1's drain is the node between M1 and the cascode, named xcore_x in the extracted die
.save v(rfin) v(vdd) v(vss) v(xdut.g) v(xdut.xdie.xcore_x) i(lhbm)

.control
set failed = 0
set wr_singlescale
set wr_vecnames
set numdgt=6
set modes = ( ps ns pd nd )
set signs = ( 1 -1 1 -1 )
set rises = ( 2 10 )
set coils = ( 1.413e-6 8.904e-6 )

* kit junctions of esd_scr
* The kit writes these junctions' series resistance as 600e-12 and 981e-12 ohm per square micron, so each has
* picohms, and the PS run at a 10 ns rise stops with a time step too small. Each run sets 600 and 981 ohm um2
* instead and folds the sidewall capacitance into the bottom junction's, without which the NS run at tt stalls.
* C_scr at 0 V is unchanged. The junctions are found by their model under the die, because extraction renumbers
* every device, and the list must hold as many as the netlist.
* The bench SCR's PNP emitter stands for the whole anode, so each kit anode finger (pd2nw, found by its size)
* keeps its capacitance and loses its saturation currents. Otherwise the anode would conduct twice the kit's
* current. ngspice reads a zero js back as 1e-28.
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

* mark the SCR anode fingers by model and size
set anode_area = 134.4
set anode_perimeter = 90.4
set anode_fingers = 4
set anode_flags = ( )
set anode_count = 0
foreach junction $junction_indices
  set model = @$junction_models[$junction]
  set device = @$junction_devices[$junction]
  set kind = `echo $model | sed 's/.*://'`
  strcmp kind_differs "$kind" "pdiode"
  let area_now = {$device}[area]
  let perimeter_now = {$device}[pj]
  set flag = 0
  if $kind_differs eq 0
    if abs(area_now - $anode_area) lt 0.01 & abs(perimeter_now - $anode_perimeter) lt 0.01
      set flag = 1
      let anode_count = $anode_count + 1
      set anode_count = "$&anode_count"
    end
  end
  set anode_flags = ( $anode_flags $flag )
end
if $anode_count ne $anode_fingers
  echo "ERROR: found $anode_count SCR anode fingers of $anode_area um2 and $anode_perimeter um under the die, not $anode_fingers"
  quit 1
end
echo "taking the saturation currents of $anode_count SCR anode fingers"

foreach index 1 2 3 4
  set mode = $modes[$index]
  set sign = $signs[$index]

  * set the polarity and the grounded rail
  alterparam polarity = $sign
  if $index le 2
    alterparam rvss = 1m
    alterparam rvdd = 1g
  else
    alterparam rvss = 1g
    alterparam rvdd = 1m
  end
  set pad_worst = 0
  set gate_worst = 0
  set supply_worst = 0
  set gate_drain_worst = 0
  set mode_ok = 1

  foreach step 1 2
    set rise = $rises[$step]
    alterparam lhbm = $coils[$step]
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

      * leave the anode's DC to the bench SCR
      if $anode_flags[$junction] eq 1
        let js_now = -1
        let jsw_now = -1
        altermod {$model}[js] = 0
        altermod {$model}[jsw] = 0
        let js_now = {$model}[js]
        let jsw_now = {$model}[jsw]
        if js_now lt 0 | js_now gt 1e-27 | jsw_now lt 0 | jsw_now gt 1e-27
          echo "ERROR: SCR anode finger $junction_devices[$junction] kept its saturation current"
          set mode_ok = 0
        end
      end
    end

    destroy all
    tran 0.05n $&tstop 0 0.05n

    * take fresh values, so a failed run leaves none of the mode before
    let tend = 0
    let pad_peak = -1
    let gate_peak = -1
    let supply_peak = -1
    let gate_drain_peak = -1
    let ipeak = -1
    let t10 = -1
    let t90 = -1
    let tend = time[length(time)-1]

    * peaks as magnitudes over the whole pulse
    * The pad is taken against the zapped rail, the gate against vss, the supply as vdd against vss, and M1's
    * gate against its drain.
    if $index le 2
      let rail_v = v(vss)
    else
      let rail_v = v(vdd)
    end
    let pad_v = v(rfin) - rail_v
    let gate_v = v(xdut.g) - v(vss)
    let supply_v = v(vdd) - v(vss)
    let gate_drain_v = v(xdut.g) - v(xdut.xdie.xcore_x)
    let pad_peak = vecmax(abs(pad_v))
    let gate_peak = vecmax(abs(gate_v))
    let supply_peak = vecmax(abs(supply_v))
    let gate_drain_peak = vecmax(abs(gate_drain_v))

    * discharge current and its rise
    let ihbm = i(lhbm)*$sign
    let ipeak = vecmax(ihbm)
    let ishare = ihbm/ipeak
    meas tran t10 when ishare=0.1 rise=1
    meas tran t90 when ishare=0.9 rise=1
    let rise_ns = (t90 - t10)*1e9

    * fail a run that stopped early, measured nothing, or missed the standard's waveform
    * The peak current's window is that of a 2 kV discharge into a short in the waveform specification table
    * of ANSI/ESDA/JEDEC JS-001 (Human Body Model, component level).
    if tend lt tstop - 0.1e-9 | pad_peak lt 0 | gate_peak lt 0 | supply_peak lt 0 | gate_drain_peak lt 0 | t10 lt 0 | t90 le t10
      echo "ERROR: hbm mode $mode at a $rise ns rise did not complete"
      set mode_ok = 0
    else
      if ipeak lt 1.2 | ipeak gt 1.47 | abs(rise_ns - $rise) gt 0.1*$rise
        echo "ERROR: hbm mode $mode at a $rise ns rise gave $&ipeak A rising in $&rise_ns ns"
        set mode_ok = 0
      end
      echo "hbm $mode, $rise ns rise: pad $&pad_peak V, gate $&gate_peak V, supply $&supply_peak V, gate to drain $&gate_drain_peak V, peak $&ipeak A, rise $&rise_ns ns"

      * write the waveforms on a coarser grid
      * Steps of 40 ps to 4 ns, where the clamp triggers, 0.3 ns to 40 ns and 4 ns to the end keep each file near
      * 30 kB. The peaks above come from the full run.
      set tran_plot = $curplot
      setplot new
      let step = vector(361)
      let middle = (step - 100 + abs(step - 100))/2
      let late = (step - 220 + abs(step - 220))/2
      let time = 0.04e-9*step + 0.26e-9*middle + 3.7e-9*late
      setscale time
      let pad_v = interpolate({$tran_plot}.pad_v)
      let gate_v = interpolate({$tran_plot}.gate_v)
      let rail_v = interpolate({$tran_plot}.rail_v)
      let supply_v = interpolate({$tran_plot}.supply_v)
      let gate_drain_v = interpolate({$tran_plot}.gate_drain_v)
      wrdata hbm_{$mode}_{$rise}ns.txt pad_v gate_v rail_v supply_v gate_drain_v
      setplot $tran_plot

      if pad_peak gt $pad_worst
        set pad_worst = "$&pad_peak"
      end
      if gate_peak gt $gate_worst
        set gate_worst = "$&gate_peak"
      end
      if supply_peak gt $supply_worst
        set supply_worst = "$&supply_peak"
      end
      if gate_drain_peak gt $gate_drain_worst
        set gate_drain_worst = "$&gate_drain_peak"
      end
    end
  end

  * report the worse rise of a mode whose runs both completed
  if $mode_ok eq 1
    echo "pad_peak_{$mode}_v = $pad_worst"
    echo "gate_peak_{$mode}_v = $gate_worst"
    echo "supply_peak_{$mode}_v = $supply_worst"
    echo "gate_drain_peak_{$mode}_v = $gate_drain_worst"
  else
    set failed = 1
  end
end

if $failed eq 1
  quit 1
end
.endc
.end
