* SCR regenerative path
.subckt scr_regen anode nw cathode

* PNP of P+ anode, N-well and P-well, NPN of N-well, P-well and N+ cathode
* Both carry no junction capacitance, since the kit diodes of esd_scr already hold it
qpnp pwell nw anode scr_pnp
qnpn nw pwell cathode scr_npn

* P-well spreading resistance
* 300 ohm lets the NPN base reach 0.7 V at about 2.3 mA of PNP collector current
rsub pwell cathode 300

* The PNP emitter resistance is the kit's 600 ohm um2 over the 538 um2 anode, which the kit's diode model
* scales away, so the holding voltage at 1.33 A lands near the 2.9 to 3.3 V measured on the reference devices
.model scr_pnp pnp (is=1e-14 bf=2 br=0.5 re=1.1 rb=2 rc=0.5 tf=1n tr=10n vaf=20)
.model scr_npn npn (is=1e-14 bf=20 br=1 re=0.3 rb=5 rc=0.5 tf=0.2n tr=5n vaf=20)

.ends scr_regen
