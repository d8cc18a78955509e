* lna top level without pad protection
.subckt lna_top_noesd rfin rfout vdd vss en iref lowgain lowpower

* core with its pad pin on vss
* The same lna_die as lna_top, so both carry one extraction and differ only by the protection
xdie vss g s rfout vbias iref en lowgain lowpower nw vdd vss lna_die

* input network
* Lg of 6.55 nH puts the S11 minimum near 2.6 GHz at tt, where lna_top's 6.9 nH puts its own,
* so both netlists are tuned by one rule
xlg rfin a coil l=6.55
xpass a gate_in s vbias rfout vdd vss lna_passives
xls s vss coil l=0.4

* gate resistance of M1
* The extraction holds capacitance only and the kit's nfet has no gate resistance, so the drawing's
* estimate (6.6 ohm) sits between Cex and M1's gates. The poly of the 45 fingers and their
* extensions is 0.081 squares of the kit's poly, so it follows the resistor corner and temperature.
* The 128 poly contacts, the met1 gate bars and the met3 feed are a plain 2.7 ohm.
xrgate_poly gate_in gate_mid sky130_fd_pr__res_generic_po w=10 l=0.805
rgate_metal gate_mid g 2.7

* load
xld rfout vdd coil l=2.3

* estimated wire loads
cw_g gate_in vss 15f
cw_s s vss 10f
cw_d rfout vss 20f
cw_a a vss 10f
cw_pad rfin vss 20f
.ends lna_top_noesd
