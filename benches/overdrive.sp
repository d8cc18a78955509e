lna overdrive and recovery
.option num_threads=1

* Trapezoidal integration with steps of at most 20 ps, 1/20 of a cycle. Gear at its default trtol read the gain
* 0.8 dB below gear at a trtol of 1, which took 110 s at fast_cold.
.include cells/lna_top.spice
.include benches/bench_parts.spice
.include benches/hbm_scr_model.spice

* probe and burst
* The probe starts at 170 ns, after the gate bias has settled through Rbias (about 165 ns). The burst starts
* 80 ns later at a zero crossing and lasts exactly 490 cycles of 2.45 GHz, so it ends at one too. -40 dBm
* available from 50 ohm is 6.325 mV peak open-circuit. The burst runs at +1 dBm, in the default mode.
.param f0=2.44e9 fburst=2.45e9 t0=170n tburst=250n lburst=200n tstop=2.5u
.param pprobe=-40 pburst=1
.param burst_dbm={pburst}
.param aprobe={sqrt(8*50*1e-3*pow(10, pprobe/10))}
.param aburst={sqrt(8*50*1e-3*pow(10, burst_dbm/10))}
.csparam tburst={tburst} lburst={lburst} tstop={tstop}

* bench model of the SCR on nw
* scr=0 leaves the model isolated behind 1 Tohm at each terminal, for a run without it
.param scr=1
.param scr_on={scr}
.param rregen={scr_on > 0.5 ? 1m : 1e12}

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

* one 50 ohm source for both tones
* The burst is a tone from tburst less the same tone from tburst + lburst, a whole number of cycles later, so the
* two cancel after the burst.
vprobe vsrc burst_on 0 sin(0 {aprobe} {f0} {t0} 0 0)
vburst_on burst_on burst_off 0 sin(0 {aburst} {fburst} {tburst} 0 0)
vburst_off burst_off 0 0 sin(0 {-aburst} {fburst} {tburst + lburst} 0 0)
rs vsrc rfin 50

* amplifier, mixer load and reference
xdut rfin rfout vdd 0 en iref nw lowgain lowpower lna_top
xmix rfout vddm mixer_load
xiref irefsrc vsupi iref_source
vsense irefsrc iref 0

* SCR regenerative path
ranode rfin regen_anode {rregen}
rwell nw regen_well {rregen}
rcathode 0 regen_cathode {rregen}
xregen regen_anode regen_well regen_cathode scr_regen

.save v(vdd) v(vsrc) v(xmix.gp) v(nw) v(rfin) v(xdut.g) v(xdut.s) v(xdut.xdie.xcore_x) v(xdut.xdie.xcore_sm) v(iref) i(vsense)
.save v(xdut.xdie.xcore_gs2) v(xdut.xdie.lg)
.save @q.xregen.qnpn[ic] @q.xregen.qpnp[ie]

.control
* correct the kit junctions of esd_scr
* The kit's picohm series resistance is set to 600 or 981 ohm um2 and the sidewall capacitance folded into the
* bottom junction's, as in the function and human-body-model benches. C_scr at 0 V is unchanged.
* The bench SCR's PNP emitter stands for the whole anode, so each kit anode finger (pd2nw, found by its size)
* keeps its capacitance and loses its saturation currents. Otherwise the anode would conduct twice the kit's
* current. ngspice reads a zero js back as 1e-28. With the bench SCR isolated (scr=0) the anode keeps them.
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
set anode_area = 134.4
set anode_perimeter = 90.4
set anode_fingers = 4
set anode_count = 0
let regen_ohm = @ranode[resistance]
if regen_ohm gt 1
  set anode_fingers = 0
end
foreach junction $junction_indices
  set model = @$junction_models[$junction]
  set device = @$junction_devices[$junction]

  * leave an SCR anode finger's DC to the bench SCR
  set kind = `echo $model | sed 's/.*://'`
  strcmp kind_differs "$kind" "pdiode"
  let area_now = {$device}[area]
  let perimeter_now = {$device}[pj]
  if $kind_differs eq 0 & $anode_fingers gt 0
    if abs(area_now - $anode_area) lt 0.01 & abs(perimeter_now - $anode_perimeter) lt 0.01
      let js_now = -1
      let jsw_now = -1
      altermod {$model}[js] = 0
      altermod {$model}[jsw] = 0
      let js_now = {$model}[js]
      let jsw_now = {$model}[jsw]
      if js_now lt 0 | js_now gt 1e-27 | jsw_now lt 0 | jsw_now gt 1e-27
        echo "ERROR: SCR anode finger $junction_devices[$junction] kept its saturation current"
        quit 1
      end
      let anode_count = $anode_count + 1
      set anode_count = "$&anode_count"
    end
  end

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
if $anode_count ne $anode_fingers
  echo "ERROR: found $anode_count SCR anode fingers of $anode_area um2 and $anode_perimeter um under the die, not $anode_fingers"
  quit 1
end
echo "took the saturation currents of $anode_count SCR anode fingers"

* whole run
* Output is kept from 160 ns on
tran 5p $&tstop 160n 20p
let tend = 0
let tend = time[length(time) - 1]
if tend lt tstop - 1e-12
  echo "ERROR: transient stopped at $&tend s"
  quit 1
end

* reference pin against the rails
let iref_v = v(iref)[length(time) - 1]
let iref_ua = i(vsense)[length(time) - 1]*1e6
let vdd_v = v(vdd)[length(time) - 1]
if iref_v le 0 | iref_v ge vdd_v
  echo "ERROR: iref at $&iref_v V is outside the rails"
  quit 1
end

* peaks of the SCR model during the burst
* The NPN's collector flows only when the loop regenerates. The PNP's emitter is the anode's forward current.
let burst_end = tburst + lburst
let scr_peak_ma = -1e9
let anode_peak_ma = -1e9
let npn_collector_ma = @q.xregen.qnpn[ic]*1e3
let pnp_emitter_ma = -@q.xregen.qpnp[ie]*1e3
meas tran scr_peak_ma max npn_collector_ma from=$&tburst to=$&burst_end
meas tran anode_peak_ma max pnp_emitter_ma from=$&tburst to=$&burst_end
if scr_peak_ma lt -1e8 | anode_peak_ma lt -1e8
  echo "ERROR: SCR model current measure did not complete"
  quit 1
end

* stress of M1 over the whole run
* M1's drain is the node between M1 and the cascode, named xcore_x in the extracted die
let m1_vgs = v(xdut.g) - v(xdut.xdie.xcore_sm)
let m1_vds = v(xdut.xdie.xcore_x) - v(xdut.xdie.xcore_sm)
let m1_vgs_max_v = -1e9
let m1_vgs_min_v = 1e9
let m1_vds_max_v = -1e9
let m1_vds_min_v = 1e9
let pad_max_v = -1e9
let pad_min_v = 1e9
meas tran m1_vgs_max_v max m1_vgs from=160n to=$&tstop
meas tran m1_vgs_min_v min m1_vgs from=160n to=$&tstop
meas tran m1_vds_max_v max m1_vds from=160n to=$&tstop
meas tran m1_vds_min_v min m1_vds from=160n to=$&tstop
meas tran pad_max_v max v(rfin) from=160n to=$&tstop
meas tran pad_min_v min v(rfin) from=160n to=$&tstop
if m1_vgs_max_v lt -1e8 | m1_vds_max_v lt -1e8 | pad_max_v lt -1e8
  echo "ERROR: M1 voltage measure did not complete"
  quit 1
end
if m1_vgs_min_v gt 1e8 | m1_vds_min_v gt 1e8 | pad_min_v gt 1e8
  echo "ERROR: M1 voltage measure did not complete"
  quit 1
end
let m1_vgs_peak_v = max(m1_vgs_max_v, -m1_vgs_min_v)
let m1_vds_peak_v = max(m1_vds_max_v, -m1_vds_min_v)

* gate-drain of M1 and drain-gate of the low-gain shunt switch
* The switch's drain is gs2 between the shunt resistor and the switch, named xcore_gs2 in the extracted die.
let m1_vgd = v(xdut.g) - v(xdut.xdie.xcore_x)
let shunt_vdg = v(xdut.xdie.xcore_gs2) - v(xdut.xdie.lg)
let m1_vgd_max_v = -1e9
let m1_vgd_min_v = 1e9
let shunt_vdg_max_v = -1e9
let shunt_vdg_min_v = 1e9
meas tran m1_vgd_max_v max m1_vgd from=160n to=$&tstop
meas tran m1_vgd_min_v min m1_vgd from=160n to=$&tstop
meas tran shunt_vdg_max_v max shunt_vdg from=160n to=$&tstop
meas tran shunt_vdg_min_v min shunt_vdg from=160n to=$&tstop
if m1_vgd_max_v lt -1e8 | shunt_vdg_max_v lt -1e8 | m1_vgd_min_v gt 1e8 | shunt_vdg_min_v gt 1e8
  echo "ERROR: gate-drain measure did not complete"
  quit 1
end
let m1_vgd_peak_v = max(m1_vgd_max_v, -m1_vgd_min_v)
let shunt_vdg_peak_v = max(shunt_vdg_max_v, -shunt_vdg_min_v)

echo "iref_v = $&iref_v"
echo "iref_ua = $&iref_ua"
echo "scr_peak_ma = $&scr_peak_ma"
echo "anode_peak_ma = $&anode_peak_ma"
echo "m1_vgs_max_v = $&m1_vgs_max_v"
echo "m1_vgs_min_v = $&m1_vgs_min_v"
echo "m1_vgs_peak_v = $&m1_vgs_peak_v"
echo "m1_vds_max_v = $&m1_vds_max_v"
echo "m1_vds_min_v = $&m1_vds_min_v"
echo "m1_vds_peak_v = $&m1_vds_peak_v"
echo "m1_vgd_max_v = $&m1_vgd_max_v"
echo "m1_vgd_min_v = $&m1_vgd_min_v"
echo "m1_vgd_peak_v = $&m1_vgd_peak_v"
echo "shunt_vdg_max_v = $&shunt_vdg_max_v"
echo "shunt_vdg_min_v = $&shunt_vdg_min_v"
echo "shunt_vdg_peak_v = $&shunt_vdg_peak_v"
echo "pad_max_v = $&pad_max_v"
echo "pad_min_v = $&pad_min_v"

* waveforms for the post script
set wr_singlescale
set wr_vecnames
set numdgt=10
let vsource = v(vsrc)
let vmixer = v(xmix.gp)
let vwell = v(nw)
wrdata overdrive.txt vsource vmixer vwell
.endc
.end
