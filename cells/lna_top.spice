* lna top level
.subckt lna_top rfin rfout vdd vss en iref
* pad protection
xesd rfin nw vss esd_scr
* Lsh resonates the anode junction at 2.44 GHz and returns negative discharges to vss
xlsh rfin vss coil l=10.5

* input network
xlg rfin a coil l=7.8
xpass a g s vbias rfout vdd vss lna_passives
xls s vss coil l=0.67

* amplifier and bias
xcore g s rfout vcas vbias vss lna_core
xbias iref en vbias vcas vdd vss lna_bias
xld rfout vdd coil l=2.3

* supply clamp
xclamp vdd vss rail_clamp

* estimated wire loads
cw_g g vss 15f
cw_s s vss 10f
cw_d rfout vss 20f
cw_cas vcas vss 5f
cw_bias vbias vss 5f
cw_a a vss 10f
cw_pad rfin vss 20f
* N-well of the SCR to substrate, 0.12 fF/um2 on the estimated well area
cw_nw nw vss 60f
.ends lna_top
