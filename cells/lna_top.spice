* lna top level
.subckt lna_top rfin rfout vdd vss en iref nw

* core
xdie rfin g s rfout vbias iref en nw vdd vss lna_die

* shunt coil
* Lsh resonates the pad capacitance of the extracted core (460 fF at tt) at 2.44 GHz, and returns
* negative discharges to vss
xlsh rfin vss coil l=9.25

* input network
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
.ends lna_top
