model_loop: pump, divider, mux and comparator regulating from near 5.0 V, no logic
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/design/pump_core.spice"
.option num_threads=1 method=gear

.param refill={2*vdd-0.25} stack={2*vdd-0.35}

* supply behind 2 ohm
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 2
xrail vdd vddl 0 vref local_rail

* 10 MHz clock pad behind 50 ohm, 1 ns edges
vclock clk_src 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclock clk_src clkin 50
xclock vddl 0 clkin clk clock_in

* reference behind 1 kohm
vref vref_src 0 1.2
rref vref_src vref 1k

* calibration done: CAL low, PUMP_EN high, trim code held
vcal cal_src 0 0
rcal cal_src cal 1k
vpump pump_src 0 {vdd-0.1}
rpump pump_src pump_en 1k
@TRIM@

* sense path
xdivider vout tap 0 divider
xmux vddl 0 tap vref cal inp inn cal_mux
xcomparator vddl 0 clk inp inn trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp comparator
xcmpbuf cmp 0 0 vddl vddl cmp_l sky130_fd_sc_hd__buf_1
xgo cmp_l pump_en 0 0 vddl vddl go sky130_fd_sc_hd__and2b_1

* pump
xdrv vdd vddl 0 clk go ph s1g sw1 sw2 sw3 og ogb pump_driver
xcore vdd 0 ph s1g sw1 sw2 sw3 og ogb vout pump_core
xres vout 0 reservoir
iload vout 0 1u

* estimated wire loads, as at the top level
cw_clk clk 0 40f
cw_go go 0 5f
cw_cmp cmp_l 0 10f
cw_tap tap 0 5f
cw_inp inp 0 5f
cw_inn inn 0 5f
cw_ph ph 0 30f
cw_s1g s1g 0 30f
cw_sw1 sw1 0 10f
cw_sw2 sw2 0 10f
cw_sw3 sw3 0 10f
cw_og og 0 10f
cw_ogb ogb 0 10f
cw_vout vout 0 50f

* just under regulation, stack idle
.ic v(vout)=4.97 v(inp)=1.193 v(inn)=1.2
.ic v(xcore.xu1.a)={refill} v(xcore.xu2.a)={refill} v(xcore.xu3.a)={refill}
.ic v(xcore.top1)={stack} v(xcore.top2)={stack} v(xcore.top3)={stack}
* Without a start near the rails, the operating point has landed on a
* solution with VDDL at 7.4 V and VREF at 8.7 V (the divider's lower strip
* doubled), from which the run never pumped; Newton starts from the rails.
.nodeset v(vddl)={vdd-0.05} v(vref)=1.2

.control
set num_threads=1
save v(vout) v(og) v(clk) v(cmp)
tran 0.5n @STOP@ 0 0.5n
write model_loop.raw
.endc
.end
