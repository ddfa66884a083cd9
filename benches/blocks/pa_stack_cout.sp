pa_stack output capacitance at the third harmonic

* SUPPLIES AND BIAS
VPA vpa 0 {vdd}
VSTACK vss 0 0
VB1 vb1 0 0.8
XGB vpa 0 vb2 vb3 vb4 vc2 vc3 vc4 gate_bias

* STACK
* The drain is fed through an ideal choke so the AC run sees only the stack.
XPA out in vb1 vb2 vb3 vb4 vpa vss ssense vc2 vc3 vc4 pa_stack
LFEED vpa out 1u
CIN in src 20p
RSRC src 0 50 $ source impedance behind the input match's DC block
IAC 0 out dc 0 ac 1

.control
set num_threads=1

* QUIESCENT POINT
dc VB1 0.5 1.1 0.002
let istack = i(VSTACK)
meas dc vb_iq find v(vb1) when istack=10m
alter VB1 dc = $&vb_iq
echo "vb1_v = $&vb_iq"

* CAPACITANCE AT RF_OUT
ac lin 1 7.35e9 7.35e9

* The feed choke's susceptance is taken out of the measured admittance.
let omega = 2*pi*frequency
let y_pin = 1/v(out)
let c_out_pf = 1e12*(imag(y_pin) + 1/(omega*1e-6))/omega
let r_out_kohm = 1e-3/real(y_pin)
echo "c_out_pf = $&c_out_pf"
echo "r_out_kohm = $&r_out_kohm"
.endc
.end
