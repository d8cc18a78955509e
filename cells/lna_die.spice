* lna core die
.subckt lna_die pad g s d vbias iref en nw vdd vss

* pad protection
xesd pad nw vss esd_scr

* amplifier and bias
xcore g s d vcas vbias vss lna_core
xbias iref en vbias vcas vdd vss lna_bias

* supply clamp
xclamp vdd vss rail_clamp
.ends lna_die
