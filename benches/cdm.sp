charged-device pulse rating
* Gear integration and reltol=3e-3 as in the human-body-model bench, whose discharges stall without them.
* lna.cdm appends the control block that sets the level, corrects the kit junctions and runs each pulse.
.option num_threads=1 reltol=3e-3 method=gear
.include cells/lna_top.spice
.include benches/hbm_scr_model.spice

* pulse level, polarity and width
* level is the current in A that the line drives into a short. The line is matched at its generator, so it
* is a source of 50 ohm whose open-circuit voltage is 50 ohm times the level, and nothing the pad reflects returns.
* Each edge is a linear ramp of 125 ps (100 ps from 10 to 90 %), and width is taken at half amplitude.
.param level=0.1 polarity=1 width=1n
.param delay=0.1n ramp=0.125n
.param drive={50*level*polarity}
.param top_start={delay+ramp}
.param top_end={delay+width}
.param fall_end={delay+width+ramp}

* unpowered amplifier
* vss is the pulse's return, and every other pin floats on it through 1 Gohm.
xdut rfin rfout vdd vss en iref nw vss vss lna_top
ren en vss 1g
riref iref vss 1g
rrfout rfout vss 1g
rvdd vdd vss 1g
rvss vss 0 1m

* SCR regenerative path
xregen rfin nw vss scr_regen

* 50 ohm line pulse
vline line vss pwl(0 0 {delay} 0 {top_start} {drive} {top_end} {drive} {fall_end} 0)
rline line rfin 50
.end
