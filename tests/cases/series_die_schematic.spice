* series case die
.subckt die pad g vdd nw vss
xesd pad nw vss esd_scr
xclamp vdd vss rail_clamp
.ends die
