pump_open: pump and driver free-running into 1.25 uA
.option num_threads=1 method=gear
.include $ROOT/design/pump_core.spice
.param vddl={vdd-0.08}

* supplies
* VDDL comes from a second source 80 mV under VDD in place of local_rail
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* clock and decision, at VDDL level behind a source impedance
vclk clksrc 0 pulse(0 {vddl} 0 1n 1n 49n 100n)
rclk clksrc clk 100
* GO is low for the first 2 us, a long skip, and high from then on
vgo gosrc 0 pulse(0 {vddl} 2.01u 1n 1n 1 2)
rgo gosrc go 1k

xdrv vdd vddl 0 clk go ph s1g sw1 sw2 sw3 og ogb pump_driver
xcore vdd 0 ph s1g sw1 sw2 sw3 og ogb vout pump_core

* 50 pF reservoir and load
xres vout 0 reservoir
iload vout 0 1.25u

* body effect side devices, forced to 100 nA per square
itd1 0 td1g {100n*60}
vtd1 td1s 0 0
xtd1 td1g td1g td1s 0 sky130_fd_pr__nfet_05v0_nvt W=60 L=1 nf=6 ad=18 as=18 pd=72 ps=72
itd2 0 td2g {100n*20}
vtd2 td2s 0 0
xtd2 td2g td2g td2s 0 sky130_fd_pr__nfet_05v0_nvt W=20 L=1 nf=2 ad=6 as=3 pd=26 ps=13

* start near the final VOUT with the stack charged, as after a long skip
.ic v(vout)=5.3
.ic v(xcore.xu1.a)={2*vdd-0.25} v(xcore.xu2.a)={2*vdd-0.25} v(xcore.xu3.a)={2*vdd-0.25}
.ic v(xcore.top1)={2*vdd-0.35} v(xcore.top2)={2*vdd-0.35} v(xcore.top3)={2*vdd-0.35}

.control
set num_threads=1
save v(vdd) v(vout) v(ph) v(s1g) v(og) v(xcore.top1) v(xcore.top2) v(xcore.top3)
+ v(xcore.xu1.b) v(xcore.xu2.b) v(xcore.xu3.b) v(xcore.xu1.a) v(xcore.xu2.a) v(xcore.xu3.a)
+ v(xcore.xout.well) v(td1g) v(td1s) v(td2g) v(td2s)
tran 0.5n 40u 0 0.5n
let index = vector(length(time))
let vout_v = v(vout)[length(time)-1]

* stack top over the first transfer after the skip
let first = (time gt 2.0u) * (time lt 2.1u)
let top_peak_v = vecmax(v(xcore.top3)*first)

* lowest C2 bottoms and the output well junctions over the whole run
let c2_bottom_min_u1_v = vecmin(v(xcore.xu1.b))
let c2_bottom_min_u2_v = vecmin(v(xcore.xu2.b))
let c2_bottom_min_u3_v = vecmin(v(xcore.xu3.b))
let well_forward_max_v = vecmax(v(xcore.top3) - v(xcore.xout.well))
let forward = vecmax(v(vout) - v(xcore.xout.well))
if forward gt well_forward_max_v
  let well_forward_max_v = forward
end

* operating source voltages of the native diodes in the last transfer
* D1 at the end of its refill, just before PH rises again, and D2 at the
* end of the idle phase, just before S1 opens
let ph_low = v(ph) lt 0.5*v(vdd)
let refill_end = vecmax(index*ph_low)
let idle = (index lt refill_end) * (v(s1g) gt 0.5*v(vdd))
let idle_end = vecmax(index*idle)
let vsb_d1_u1 = v(xcore.xu1.a)[refill_end]
let vsb_d1_u2 = v(xcore.xu2.a)[refill_end]
let vsb_d1_u3 = v(xcore.xu3.a)[refill_end]
let vsb_d2_u1 = v(xcore.top1)[idle_end] - v(xcore.xu1.b)[idle_end]
let vsb_d2_u2 = v(xcore.top2)[idle_end] - v(xcore.xu2.b)[idle_end]
let vsb_d2_u3 = v(xcore.top3)[idle_end] - v(xcore.xu3.b)[idle_end]
set vsb_d1_u1 = $&vsb_d1_u1
set vsb_d1_u2 = $&vsb_d1_u2
set vsb_d1_u3 = $&vsb_d1_u3
set vsb_d2_u1 = $&vsb_d2_u1
set vsb_d2_u2 = $&vsb_d2_u2
set vsb_d2_u3 = $&vsb_d2_u3

echo "vout_v = $&vout_v"
echo "top_peak_v = $&top_peak_v"
echo "c2_bottom_min_u1_v = $&c2_bottom_min_u1_v"
echo "c2_bottom_min_u2_v = $&c2_bottom_min_u2_v"
echo "c2_bottom_min_u3_v = $&c2_bottom_min_u3_v"
echo "well_forward_max_v = $&well_forward_max_v"

* threshold shift of the side devices, at the operating source voltage
* against a grounded source, at 100 nA per square
op
let d1_zero = v(td1g) - v(td1s)
let d2_zero = v(td2g) - v(td2s)
set d1_zero = $&d1_zero
set d2_zero = $&d2_zero
alter vtd1 dc = $vsb_d1_u1
alter vtd2 dc = $vsb_d2_u1
op
let shift1 = (v(td1g) - v(td1s) - $d1_zero)*1000
let shift2 = (v(td2g) - v(td2s) - $d2_zero)*1000
echo "d1_dvt_u1_mv = $&shift1"
echo "d2_dvt_u1_mv = $&shift2"
alter vtd1 dc = $vsb_d1_u2
alter vtd2 dc = $vsb_d2_u2
op
let shift1 = (v(td1g) - v(td1s) - $d1_zero)*1000
let shift2 = (v(td2g) - v(td2s) - $d2_zero)*1000
echo "d1_dvt_u2_mv = $&shift1"
echo "d2_dvt_u2_mv = $&shift2"
alter vtd1 dc = $vsb_d1_u3
alter vtd2 dc = $vsb_d2_u3
op
let shift1 = (v(td1g) - v(td1s) - $d1_zero)*1000
let shift2 = (v(td2g) - v(td2s) - $d2_zero)*1000
echo "d1_dvt_u3_mv = $&shift1"
echo "d2_dvt_u3_mv = $&shift2"
.endc
.end
