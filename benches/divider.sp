lilheap divider ratio, current and step response

.param vout_dc = 5.0
.param vout_step = 0.04

* VOUT source
Vsrc src 0 PWL(0 {vout_dc} 70u {vout_dc} 70.001u {vout_dc + vout_step})
Rsrc src vout 1k

* device under test
Xdut vout tap 0 divider

* next-stage load
* TAP goes through cal_mux with CAL low, and one comparator input device
* stands for the gate that INP drives.
Vvddl vddl 0 {vdd - 0.08}
Vref vref_src 0 1.2
Rref vref_src vref 1k
Vcal cal 0 0
Xmux vddl 0 tap vref cal inp inn cal_mux
XMinp 0 inp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinn 0 inn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* initial state
* The string starts on its ideal linear profile, with uic, because
* res_xhigh_po can give a false operating point of hundreds of volts and a
* ramp from 0 V leaves a tail of tens of microseconds.
.ic v(vout)=5.0 v(tap)=1.2 v(inp)=1.2
+ v(xdut.nu1)=4.80 v(xdut.nu2)=4.60 v(xdut.nu3)=4.40 v(xdut.nu4)=4.20 v(xdut.nu5)=4.00
+ v(xdut.nu6)=3.80 v(xdut.nu7)=3.60 v(xdut.nu8)=3.40 v(xdut.nu9)=3.20 v(xdut.nu10)=3.00
+ v(xdut.nu11)=2.80 v(xdut.nu12)=2.60 v(xdut.nu13)=2.40 v(xdut.nu14)=2.20 v(xdut.nu15)=2.00
+ v(xdut.nu16)=1.80 v(xdut.nu17)=1.60 v(xdut.nu18)=1.40
+ v(xdut.nl1)=1.00 v(xdut.nl2)=0.80 v(xdut.nl3)=0.60 v(xdut.nl4)=0.40 v(xdut.nl5)=0.20

.option num_threads=1
.tran 1n 170u 0 20n uic

.control
set num_threads=1
run

* ratio and current before the step
meas tran tap_dc avg v(tap) from=60u to=69.9u > /dev/null
meas tran vout_at_dc avg v(vout) from=60u to=69.9u > /dev/null
meas tran source_current avg i(vsrc) from=60u to=69.9u > /dev/null

* step response
* The early error is read one clock period after the step, when the
* comparator takes its next decision.
meas tran tap_final avg v(tap) from=160u to=169.9u > /dev/null
meas tran tap_early find v(tap) at=70.1u > /dev/null
let tap_delta = tap_final - tap_dc
let band = 0.01*abs(tap_delta)
let tap_error = abs(v(tap) - tap_final) - band
meas tran t_settle when tap_error=0 cross=last from=70u > /dev/null

let ratio_error = (tap_dc/0.24 - vout_at_dc)*1000
let current = -source_current*1e6
let settle = (t_settle - 70u)*1e9
let early_error = ((tap_early - tap_dc)/tap_delta - 1)*100

echo "ratio_error_mv = $&ratio_error"
echo "divider_current_ua = $&current"
echo "tap_settle_ns = $&settle"
echo "tap_step_error_pct = $&early_error"
.endc

.end
