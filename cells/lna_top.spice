* lna top level
.subckt lna_top rfin rfout vdd vss en iref nw lowgain lowpower

* core
xdie rfin g s rfout vbias iref en lowgain lowpower nw vdd vss lna_die

* shunt coil
* Lsh resonates the pad capacitance of the extracted core (509 fF at tt, with the pad junction) at
* 2.44 GHz, and returns negative discharges to vss beside that junction
xlsh rfin vss coil l=8.35

* input network
* Lg of 6.9 nH and Ls of 0.4 nH put the S11 minimum at 2.6 GHz at tt, above the band, because the
* low-gain switch in M1's source costs noise, and the lower Lg holds the low-power noise figure
* under 4.5 dB at slow_hot while S11 stays under -12 dB across the band
xlg rfin a coil l=6.9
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
.ends lna_top
