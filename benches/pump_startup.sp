pump_startup: pump and driver, on the local rail and clock input, ramp VOUT from 0 V into 50 pF and 1.25 uA
.option num_threads=1 method=gear
.include $ROOT/design/pump_core.spice

* supply behind 2 ohm, as the whole circuit sees it
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 2
xrail vdd vddl 0 inn local_rail

* 10 MHz clock pad at VDD levels behind 50 ohm, 1 ns edges
vclock clk_src 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclock clk_src clkin 50
xclock vddl 0 clkin clk clock_in
cwclk clk 0 40f

* comparator on a tap held below the reference, and PUMP_EN high, so GO
* is set on every cycle
vtap tap_src 0 1.1
rtap tap_src inp 1k
vref ref_src 0 1.2
rref ref_src inn 1k
xcmp vddl 0 clk inp inn 0 0 0 0 0 0 0 cmp comparator
xcmpbuf cmp 0 0 vddl vddl cmp_l sky130_fd_sc_hd__buf_1
cwcmp cmp_l 0 10f
vpump pump_src 0 {vdd-0.1}
rpump pump_src pump_in 1k
xpumpbuf pump_in 0 0 vddl vddl pump_en sky130_fd_sc_hd__buf_1
xgo cmp_l pump_en 0 0 vddl vddl go sky130_fd_sc_hd__and2b_1
cwgo go 0 5f

xdrv vdd vddl 0 clk go ph s1g sw1 sw2 sw3 og ogb pump_driver
xcore vdd 0 ph s1g sw1 sw2 sw3 og ogb vout pump_core
cwph ph 0 30f
cws1g s1g 0 30f
cwsw1 sw1 0 10f
cwsw2 sw2 0 10f
cwsw3 sw3 0 10f
cwog og 0 10f
cwogb ogb 0 10f

* 50 pF reservoir, sensor and divider load
xres vout 0 reservoir
iload vout 0 1.25u
cwvout vout 0 50f

.ic v(vout)=0

.control
set num_threads=1
save v(vdd) v(vout) v(og) v(s1g) v(xcore.top1) v(xcore.top2) v(xcore.top3)
+ v(xcore.xu1.b) v(xcore.xu2.b) v(xcore.xu3.b) v(xcore.xout.gate) v(xcore.xout.well)
tran 0.5n 36u 0 0.5n
write pump_startup.raw
let index = vector(length(time))
let big = 1e12

* first sample at or above 5.0 V, and the stress window up to it
let reached = v(vout) ge 5.0
let at_five = vecmin(index + big*(1 - reached))
if at_five ge length(time)
  echo "error: VOUT never reached 5.0 V"
  quit 1
end
let ramp_us = time[at_five]*1e6
let inside = index le at_five

* largest TOP and lowest C2 bottom up to 5.0 V
let top_max_v = vecmax(v(xcore.top1)*inside)
let peak = vecmax(v(xcore.top2)*inside)
if peak gt top_max_v
  let top_max_v = peak
end
let peak = vecmax(v(xcore.top3)*inside)
if peak gt top_max_v
  let top_max_v = peak
end
let c2_bottom_min_u1_v = vecmin(v(xcore.xu1.b)*inside)
let c2_bottom_min_u2_v = vecmin(v(xcore.xu2.b)*inside)
let c2_bottom_min_u3_v = vecmin(v(xcore.xu3.b)*inside)
let c2_bottom_min_v = c2_bottom_min_u1_v
if c2_bottom_min_u2_v lt c2_bottom_min_v
  let c2_bottom_min_v = c2_bottom_min_u2_v
end
if c2_bottom_min_u3_v lt c2_bottom_min_v
  let c2_bottom_min_v = c2_bottom_min_u3_v
end

* output well junctions up to 5.0 V
let well_forward_max_v = vecmax((v(xcore.top3) - v(xcore.xout.well))*inside)
let forward = vecmax((v(vout) - v(xcore.xout.well))*inside)
if forward gt well_forward_max_v
  let well_forward_max_v = forward
end

* first idle sample, OG low and S1 closed, with the output gate within
* 0.2 V of VOUT while VOUT is above 0.3 V: the switch is then held open
let open = (v(og) lt 0.2) * (v(s1g) gt 0.8*v(vdd)) * (v(vout) gt 0.3) * ((v(vout) - v(xcore.xout.gate)) lt 0.2)
let first_open = vecmin(index + big*(1 - open))
if first_open ge length(time)
  echo "error: the output switch never opened"
  quit 1
end
let switch_open_vout_v = v(vout)[first_open]

echo "ramp_us = $&ramp_us"
echo "switch_open_vout_v = $&switch_open_vout_v"
echo "top_max_v = $&top_max_v"
echo "c2_bottom_min_v = $&c2_bottom_min_v"
echo "c2_bottom_min_u1_v = $&c2_bottom_min_u1_v"
echo "c2_bottom_min_u2_v = $&c2_bottom_min_u2_v"
echo "c2_bottom_min_u3_v = $&c2_bottom_min_u3_v"
echo "well_forward_max_v = $&well_forward_max_v"
.endc
.end
