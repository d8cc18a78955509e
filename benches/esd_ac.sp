lna_die pad capacitance and shunt coil
.option num_threads=1
.include cells/lna_top.spice

* unpowered core, pad at 0 V
* Every other pin is grounded and nw is open, as in use
xdie pad 0 0 0 0 0 0 0 0 nw 0 0 lna_die
vpad pad 0 dc 0 ac 1

* unpowered top level, for the value of its shunt coil
xdut rfin rfout 0 0 0 0 nwtop 0 0 lna_top
rfin rfin 0 50

.control
let omega = 2*pi*2.44e9
let c_scr_ff = -1

* pad admittance at 2.44 GHz
ac lin 1 2.44e9 2.44e9
let c_scr_ff = mean(imag(-i(vpad)))/omega*1e15
let q_scr = mean(imag(-i(vpad)))/mean(real(-i(vpad)))
if c_scr_ff le 0
  echo "ERROR: esd_ac capacitance measure failed"
  quit 1
end

* coil that resonates it, against the one in lna_top
let lsh_nh = 1e24/(c_scr_ff*omega^2)
let lsh_top_nh = @l.xdut.xlsh.lcoil[inductance]*1e9
if lsh_top_nh le 0
  echo "ERROR: no shunt coil found in lna_top"
  quit 1
end
let lsh_error_pct = abs(lsh_top_nh - lsh_nh)/lsh_nh*100
echo "c_scr_ff = $&c_scr_ff"
echo "q_scr = $&q_scr"
echo "lsh_nh = $&lsh_nh"
echo "lsh_top_nh = $&lsh_top_nh"
echo "lsh_error_pct = $&lsh_error_pct"
.endc
.end
