PAUFLO cellchar: the three cell sizes seen from the summing node at 2.44 GHz in OFF
* OFF gives the unit capacitor C in series with the N stack.
* t = 50 ohm / (R_stack / 15.75), the load of one side over its switch resistance with every cell ON.
* The binary cells' weights are their OFF capacitance in LSBs of the MSB cell's, which holds 4.
* FLOAT is left to the model bench, which measures it in a transient: an operating point alone left
* the MSB cell's on latch ON in FLOAT at ss_cold and ss_hot, which read r as 0.61 and 0.63.
.param f0=2.44e9 fl_on=0


Vvdd vdd 0 {vdd}
Vvdd2 vdd2 0 {vdd2}
Vbench vdd_bench 0 {vdd}
Xbias vcasn vcasp vpb vdd2 0 pa_bias
Vfl fl_s 0 {vdd*fl_on}
Rfl fl_s fl_i 200
Xden en 0 vdd_bench 0 sg13g2_buf_2
Xdfl fl fl_i vdd_bench 0 sg13g2_buf_2
Xdlo lo 0 vdd_bench 0 sg13g2_buf_2

* small-signal probes on each cell's summing node, held at its DC of 0 V
Vprobe rf 0 dc 0 ac 1
Xcell rf plate lo lo en fl vcasn vcasp vpb vdd vdd2 0 pa_cell
Vprobe1 rf1 0 dc 0 ac 1
Xcell1 rf1 plate1 lo lo en fl vcasn vcasp vpb vdd vdd2 0 pa_cell_b1
Vprobe0 rf0 0 dc 0 ac 1
Xcell0 rf0 plate0 lo lo en fl vcasn vcasp vpb vdd vdd2 0 pa_cell_b0

.control
ac lin 1 2.44e9 2.44e9
let w = 2*pi*2.44e9
let zoff = -1/i(vprobe)
let rstack = real(zoff)
let coff = -1/(w*imag(zoff))
let coff1 = -1/(w*imag(-1/i(vprobe1)))
let coff0 = -1/(w*imag(-1/i(vprobe0)))
set coff_value = "$&coff"
set rstack_value = "$&rstack"
let b1_weight = 4*coff1/coff
let b0_weight = 4*coff0/coff
set b1_value = "$&b1_weight"
set b0_value = "$&b0_weight"
let cff = $coff_value*1e15
let rstack_ohm = $rstack_value
let t = 50/($rstack_value/15.75)
let b1_lsb = $b1_value
let b0_lsb = $b0_value
echo "c_ff = $&cff"
echo "rstack_ohm = $&rstack_ohm"
echo "t = $&t"
echo "b1_lsb = $&b1_lsb"
echo "b0_lsb = $&b0_lsb"
.endc
.end
