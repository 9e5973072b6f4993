lilheap divider ratio error at VOUT = 5.0 V

* VOUT from the reservoir, through its source resistance
Vsrc src 0 5.0
Rsrc src vout 100

Xdut vout tap 0 divider

* next-stage load, cal_mux in regulation with CAL low
Vvddl vddl 0 {vdd - 0.08}
Vref vref_src 0 1.2
Rref vref_src vref 1k
Vcal cal 0 0
Xmux vddl 0 tap vref cal inp inn cal_mux
XMinp 0 inp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* linear profile
* res_xhigh_po can converge to a false operating point of hundreds of volts, so the
* solution is started from the ideal string and checked against it below.
.nodeset v(vout)=5.0 v(tap)=1.2 v(inp)=1.2
+ v(xdut.nu1)=4.80 v(xdut.nu2)=4.60 v(xdut.nu3)=4.40 v(xdut.nu4)=4.20 v(xdut.nu5)=4.00
+ v(xdut.nu6)=3.80 v(xdut.nu7)=3.60 v(xdut.nu8)=3.40 v(xdut.nu9)=3.20 v(xdut.nu10)=3.00
+ v(xdut.nu11)=2.80 v(xdut.nu12)=2.60 v(xdut.nu13)=2.40 v(xdut.nu14)=2.20 v(xdut.nu15)=2.00
+ v(xdut.nu16)=1.80 v(xdut.nu17)=1.60 v(xdut.nu18)=1.40
+ v(xdut.nl1)=1.00 v(xdut.nl2)=0.80 v(xdut.nl3)=0.60 v(xdut.nl4)=0.40 v(xdut.nl5)=0.20

.option num_threads=1
.control
set num_threads=1
op

* The middle of the string must sit within 10% of its ideal 3.0 V, or the solution is the
* false one and the figure is made to fail.
let sane = abs(v(xdut.nu10) - 3.0) lt 0.3
let ratio_error = sane*(v(tap)/0.24 - v(vout))*1000 + (1 - sane)*1e6
let current = -i(vsrc)*1e6
echo "ratio_error_mv = $&ratio_error"
echo "divider_current_ua = $&current"
.endc
.end
