lna_die pad capacitance
.option num_threads=1

* unpowered core, pad at 0 V
* Every other pin is grounded and nw is open, as in use
xdie pad 0 0 0 0 0 0 0 0 nw 0 0 lna_die
vpad pad 0 dc 0 ac 1

.control
let c_pad_ff = -1
ac lin 1 2.44e9 2.44e9
let c_pad_ff = mean(imag(-i(vpad)))/(2*pi*2.44e9)*1e15
if c_pad_ff le 0
  echo "ERROR: pad capacitance measure failed"
  quit 1
end
echo "c_pad_ff = $&c_pad_ff"
.endc
.end
