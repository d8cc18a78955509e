* diode-triggered SCR
.subckt esd_scr pad nw vss

* anode and cathode
* Four P+ fingers of 42 um by 3.2 um give 538 um2 and 362 um of edge, 0.434 pF at 0 V (0.741 fF/um2, 0.0988 fF/um),
* so C_scr is 0.40 pF behind the well capacitor. The 168 um of SCR width is 2.8 times the 60 um device that held
* 4.2 A in TLP, and the kit's 600 ohm um2 gives 1.1 ohm at 1.33 A.
xanode pad nw sky130_fd_pr__diode_pd2nw_05v5 area=537.6 perim=361.6
* N+ strip of 168 um by 0.4 um on the well edge, the P-well to N-well junction of the SCR
xcathode vss nw sky130_fd_pr__diode_pw2nd_05v5 area=67.2 perim=336.8

* pad junction
* Negative discharges otherwise reach vss through the shunt coil alone, whose L dI/dt sets the pad's peak at a
* 2 ns rise. The 11 V N+ junction has 0.85 fF/um2 against 1.35 for the 5 V one, so it buys more area and less
* series resistance for the same capacitance. 49 um2 takes the pad to 592 fF at slow_hot, under the core's 600 fF.
xpadjunction vss pad sky130_fd_pr__diode_pw2nd_11v0 area=49 perim=28

* trigger string
* Three junctions keep the trigger near 4 forward drops, above a 1.8 V swing. Each is 960 um2 in its own well,
* eight times the first string's 120 um2, because until the SCR latches the whole discharge runs through it
* and its series resistance sets the pad's peak at a 2 ns rise (PS under 5 V at slow_cold). Each is drawn as
* three fingers of 80 um by 4 um with n-taps on both long sides, since one 12 um wide junction tapped on one
* edge put about 80 ohm of well in series. Its capacitance sits on nw, an AC ground.
xtrig1_1 nw t1 sky130_fd_pr__diode_pd2nw_05v5 area=320 perim=168
xtrig1_2 nw t1 sky130_fd_pr__diode_pd2nw_05v5 area=320 perim=168
xtrig1_3 nw t1 sky130_fd_pr__diode_pd2nw_05v5 area=320 perim=168
xtrig2_1 t1 t2 sky130_fd_pr__diode_pd2nw_05v5 area=320 perim=168
xtrig2_2 t1 t2 sky130_fd_pr__diode_pd2nw_05v5 area=320 perim=168
xtrig2_3 t1 t2 sky130_fd_pr__diode_pd2nw_05v5 area=320 perim=168
xtrig3_1 t2 vss sky130_fd_pr__diode_pd2nw_05v5 area=320 perim=168
xtrig3_2 t2 vss sky130_fd_pr__diode_pd2nw_05v5 area=320 perim=168
xtrig3_3 t2 vss sky130_fd_pr__diode_pd2nw_05v5 area=320 perim=168

* well capacitor
* Three 30 um squares give 5.45 pF, 12.5 times the anode junction, so the well is an AC ground at 2.44 GHz
xwell1 nw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xwell2 nw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xwell3 nw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* well bleed
* 7.4 kohm (6.4 to 8.6 kohm over the corners) gives the well a DC reference at vss, since through junctions
* alone its operating point is ill-conditioned and settled near -0.56 V, and drains the charge that an RF
* overdrive rectifies onto the well in about 40 ns (5.45 pF times R). It sits between nw and vss, off the pad.
xbleed nw vss vss sky130_fd_pr__res_high_po w=0.35 l=6.5

.ends esd_scr
