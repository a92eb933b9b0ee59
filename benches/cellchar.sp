PAUFLO cellchar: one MSB cell seen from the summing node at 2.44 GHz, in OFF and in FLOAT
* OFF gives the unit capacitor C in series with the N stack; FLOAT gives C_par, so r = C_par / C.
* t = 50 ohm / (R_stack / 15.75), the load of one side over its switch resistance with every cell ON.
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

* small-signal probe on the summing node, held at its DC of 0 V
Vprobe rf 0 dc 0 ac 1
Xcell rf plate lo lo en fl vcasn vcasp vpb vdd vdd2 0 pa_cell

.control
ac lin 1 2.44e9 2.44e9
let yoff = -i(vprobe)
let zoff = 1/yoff
let rstack = real(zoff)
let coff = -1/(2*pi*2.44e9*imag(zoff))
set coff_value = "$&coff"
set rstack_value = "$&rstack"
alterparam fl_on=1
reset
ac lin 1 2.44e9 2.44e9
let yfl = -i(vprobe)
let cpar = imag(yfl)/(2*pi*2.44e9)
let r = cpar/$coff_value
let cff = $coff_value*1e15
let cparff = cpar*1e15
let rstack_ohm = $rstack_value
let t = 50/($rstack_value/15.75)
echo "c_ff = $&cff"
echo "cpar_ff = $&cparff"
echo "r = $&r"
echo "rstack_ohm = $&rstack_ohm"
echo "t = $&t"
.endc
.end
