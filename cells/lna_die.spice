* lna core die
.subckt lna_die pad g s d vbias iref en lowgain lowpower nw vdd vss

* pad protection
xesd pad nw vss esd_scr

* amplifier and bias
xcore g s d vcas vbias vbias2 lgb lg vss lna_core
xbias iref en lowgain lowpower vbias vbias2 vcas lgb lg vdd vss lna_bias

* supply clamp
xclamp vdd vss rail_clamp
.ends lna_die
