* SCR regenerative path
.subckt scr_regen anode nw cathode

* PNP of P+ anode, N-well and P-well, NPN of N-well, P-well and N+ cathode
* Both carry no junction capacitance, since the kit diodes of esd_scr already hold it
qpnp pwell nw anode scr_pnp
qnpn nw pwell cathode scr_npn

* P-well spreading resistance
* Taken from the drawing of esd_scr. Each of the four 42 um emitter strips is 0.4 um wide and 0.3 um from its
* P-tap, so the P-well under the emitter's centre is 0.5 um from the tap: 4.4 kohm/sq x 0.5 um / 42 um is
* 52.4 ohm a finger, 13.1 ohm for four. The emitter's far edge (0.7 um) would give 18.3 ohm. The lower figure
* is kept because the NPN then needs more PNP collector current to turn on (about 53 mA for 0.7 V), which
* delays the latch and raises the pad's peak.
rsub pwell cathode 13.1

* emitter junctions of the kit
* Each emitter takes is and n from the kit junction that it shares, so the model adds transistor action and no
* second junction: the PNP the P+ anode (pd2nw, 537.6 um2 and 361.6 um), the NPN the N+ strips on vss (pw2nd,
* 67.2 um2 and 339.2 um). ngspice scales a BJT's is by eg and xti without the 1/n that its diode applies, so
* both are given here as the kit's values over n, with the kit's tref of 30 C.
* The PNP emitter resistance is the kit's 600 ohm um2 over the 538 um2 anode, which the kit's diode model
* scales away.
.model scr_pnp pnp (is=3.023e-13 nf=1.3632 eg=0.7702 xti=3.815 tnom=30
+ bf=2 br=0.5 re=1.1 rb=2 rc=0.5 tf=1n tr=10n vaf=20)
.model scr_npn npn (is=3.883e-13 nf=1.2928 eg=0.8122 xti=1.547 tnom=30
+ bf=20 br=1 re=0.3 rb=5 rc=0.5 tf=0.2n tr=5n vaf=20)

.ends scr_regen
