* lna top level without pad protection
.subckt lna_top_noesd rfin rfout vdd vss en iref

* amplifier, bias and supply clamp
* The blocks of lna_die without esd_scr, with the same estimated wire loads
xcore g s rfout vcas vbias vss lna_core
xbias iref en vbias vcas vdd vss lna_bias
xclamp vdd vss rail_clamp
cw_cas vcas vss 5f
cw_bias vbias vss 5f

* input network
* Lsh and the SCR anode resonate at 2.44 GHz, so removing both leaves the match in place
xlg rfin a coil l=7.8
xpass a g s vbias rfout vdd vss lna_passives
xls s vss coil l=0.67

* load
xld rfout vdd coil l=2.3

* estimated wire loads
cw_g g vss 15f
cw_s s vss 10f
cw_d rfout vss 20f
cw_a a vss 10f
cw_pad rfin vss 20f
.ends lna_top_noesd
