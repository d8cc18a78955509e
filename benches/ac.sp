lna voltage gain at 2.44 GHz
.option num_threads=1
.include cells/lna_top.spice
.include benches/bench_parts.spice

* supplies
vdd vdd 0 {vdd}
vmix vddm 0 {vdd}
viref vsupi 0 {vdd}

* source and load
vs vsrc 0 dc 0 ac 1
rs vsrc rfin 50
xdut rfin rfout vdd 0 en iref lna_top
xmix rfout vddm mixer_load
xiref iref vsupi iref_source
ven en 0 {vdd}

.control
op
let viref_op = v(iref)
let vg_op = v(xdut.g)
let vcas_op = v(xdut.vcas)
let vx_op = v(xdut.xcore.x)
let idd_op = -i(vdd)*1000
echo "iref_v = $&viref_op"
echo "vcas_v = $&vcas_op"
echo "vgate_v = $&vg_op"
echo "vds_m1_v = $&vx_op"
echo "idd_ma = $&idd_op"
ac lin 81 2.0e9 2.9e9
let gain = vdb(xmix.gp) - vdb(vsrc) + 6.0206
meas ac gain_at_f0 find gain at=2.44e9
echo "gain_db = $&gain_at_f0"
.endc
.end
