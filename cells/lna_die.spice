* lna core die
.subckt lna_die pad g s d vbias iref en nw vdd vss

* pad protection
xesd pad nw vss esd_scr

* amplifier and bias
xcore g s d vcas vbias vss lna_core
xbias iref en vbias vcas vdd vss lna_bias

* supply clamp
xclamp vdd vss rail_clamp

* estimated wire loads
* These stand for the routing inside the core until its extraction replaces this netlist
cw_cas vcas vss 5f
cw_bias vbias vss 5f
* N-well of the SCR to substrate, 0.12 fF/um2 over an estimated 48 um by 30 um well
cw_nw nw vss 173f
.ends lna_die
