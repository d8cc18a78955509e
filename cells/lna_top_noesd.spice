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
* Lg of 7.7 nH puts the S11 minimum at 2.52 GHz at tt, where lna_top's 7.8 nH puts its own,
* so both netlists are tuned by one rule. lna_top sits above 2.44 GHz on purpose, because a
* smaller Lg lowers the noise figure while S11 keeps a wide margin.
xlg rfin a coil l=7.7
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
