pump_open: pump, driver, local rail and clock input free-running into the reservoir and a load
.option num_threads=1 method=gear
.include $ROOT/design/pump_core.spice

* load current, 0, 1.25u and 5u are the cases of interest
.param iload=1.25u
* starting state and the length of the opening skip, changed between runs
.param vstart=5.3
.param skip=2u
.param refill1={2*vdd-0.25} refill2={2*vdd-0.25} refill3={2*vdd-0.25}
.param stack1={2*vdd-0.35} stack2={2*vdd-0.35} stack3={2*vdd-0.35}

* supply behind 2 ohm, as the whole circuit sees it
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 2
vrailref rail_ref 0 1.2
xrail vdd vddl 0 rail_ref local_rail

* 10 MHz clock pad at VDD levels behind 50 ohm, 1 ns edges
vclock clk_src 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclock clk_src clkin 50
xclock vddl 0 clkin clk clock_in
cwclk clk 0 40f

* pulse-skipping gate with the comparator output low, and PUMP_EN low for
* the opening skip
vcmp cmp_src 0 0
rcmp cmp_src cmp_l 1k
vpump pump_src 0 pwl(0 0 {skip} 0 {skip+1n} {vdd-0.1})
rpump pump_src pump_en 1k
xgo cmp_l pump_en 0 0 vddl vddl go sky130_fd_sc_hd__and2b_1
cwgo go 0 5f

* The comparator is not simulated here, to keep the settling runs short.
* Its clock pin and its average draw from VDDL at 10 MHz stand in its place.
* A draw of 4 uA read 55 mV over the transistor comparator at ss_cold,
* because VDDL then sags further and the driver's window grows; the
* comparator draws about 1 uA there (VDDL drop, 94 against 108 mV, in a
* run with a 4.6 kohm rail feed).
ccmpclk clk 0 15f
icmp vddl 0 1u

xdrv vdd vddl 0 clk go ph s1g sw1 sw2 sw3 og ogb pump_driver
xcore vdd 0 ph s1g sw1 sw2 sw3 og ogb vout pump_core
cwph ph 0 30f
cws1g s1g 0 30f
cwsw1 sw1 0 10f
cwsw2 sw2 0 10f
cwsw3 sw3 0 10f
cwog og 0 10f
cwogb ogb 0 10f

* reservoir and load
* VRES reads the charge that each transfer draws from the reservoir.
vres vout reservoir 0
xres reservoir 0 reservoir
iload vout 0 {iload}
cwvout vout 0 50f

* body effect side devices, forced to 100 nA per square
itd1 0 td1g {100n*60}
vtd1 td1s 0 0
xtd1 td1g td1g td1s 0 sky130_fd_pr__nfet_05v0_nvt W=60 L=1 nf=6 ad=18 as=18 pd=72 ps=72
itd2 0 td2g {100n*20}
vtd2 td2s 0 0
xtd2 td2g td2g td2s 0 sky130_fd_pr__nfet_05v0_nvt W=20 L=1 nf=2 ad=6 as=3 pd=26 ps=13

* stack charged as after a long skip
.ic v(vout)={vstart}
.ic v(xcore.xu1.a)={refill1} v(xcore.xu2.a)={refill2} v(xcore.xu3.a)={refill3}
.ic v(xcore.top1)={stack1} v(xcore.top2)={stack2} v(xcore.top3)={stack3}

.control
set num_threads=1
save v(vdd) v(vddl) v(vout) v(clk) v(ph) v(s1g) v(og) v(ogb) v(sw1) v(sw2) v(sw3)
+ v(xcore.top1) v(xcore.top2) v(xcore.top3)
+ v(xcore.xu1.b) v(xcore.xu2.b) v(xcore.xu3.b) v(xcore.xu1.a) v(xcore.xu2.a) v(xcore.xu3.a)
+ v(xcore.xout.well) i(vsupply) i(vres) v(td1g) v(td1s) v(td2g) v(td2s)

* first run, from the skip
* VOUT is sampled in the high half of CLK, after each transfer has ended.
* Values carried from one run to the next are kept as variables, since
* each run makes a new plot.
tran 0.5n 14.02u 0 0.5n
* every saved node of the first and the last run, for review
write pump_open_start.raw
let first = (time gt 2u) * (time lt 2.15u)
* the output well can peak above the stack top, so the higher one counts
let top_peak_v = vecmax(v(xcore.top3)*first)
let well_peak = vecmax(v(xcore.xout.well)*first)
if well_peak gt top_peak_v
  let top_peak_v = well_peak
end
let bottom1 = vecmin(v(xcore.xu1.b))
let bottom2 = vecmin(v(xcore.xu2.b))
let bottom3 = vecmin(v(xcore.xu3.b))
let forward = vecmax(v(xcore.top3) - v(xcore.xout.well))
let forward_out = vecmax(v(vout) - v(xcore.xout.well))
if forward_out gt forward
  let forward = forward_out
end
set top_peak_v = $&top_peak_v
meas tran vdd_idle find v(vdd) at=90n
meas tran vddl_idle find v(vddl) at=90n
let vddl_idle_drop_mv = (vdd_idle - vddl_idle)*1e3
set vddl_idle_drop_mv = $&vddl_idle_drop_mv
set bottom1 = $&bottom1
set bottom2 = $&bottom2
set bottom3 = $&bottom3
set forward = $&forward
meas tran early find v(vout) at=6.02u
meas tran middle find v(vout) at=10.02u
meas tran late find v(vout) at=14.02u
set early = $&early
set middle = $&middle
set late = $&late
let last = length(time) - 1
let refill1 = v(xcore.xu1.a)[last]
let refill2 = v(xcore.xu2.a)[last]
let refill3 = v(xcore.xu3.a)[last]
let stack1 = v(xcore.top1)[last]
let stack2 = v(xcore.top2)[last]
let stack3 = v(xcore.top3)[last]

* settling runs
* The reservoir settles with one slow time constant, so each run starts
* from the final VOUT extrapolated from three equally spaced samples of
* the run before, with the stack nodes as that run left them, and the
* search stops once VOUT moves less than 0.1 mV over its last 10 cycles.
* Samples that do not shrink geometrically (ripple, or a run that is
* already settled) give no extrapolation, and the next run continues
* from where the last one ended.
set runs = 0
repeat 4
  let ratio = 0
  if abs($middle - $early) gt 1e-6
    let ratio = ($late - $middle)/($middle - $early)
  end
  let final = $late
  if ratio gt 0
    if ratio lt 0.9
      let final = $late + ($late - $middle)*ratio/(1 - ratio)
    end
  end
  let count = $runs + 1
  set runs = $&count
  alterparam vstart = $&final
  alterparam skip = 10n
  alterparam refill1 = $&refill1
  alterparam refill2 = $&refill2
  alterparam refill3 = $&refill3
  alterparam stack1 = $&stack1
  alterparam stack2 = $&stack2
  alterparam stack3 = $&stack3
  reset
  tran 0.5n 8.02u 0 0.5n
  meas tran early find v(vout) at=2.02u
  meas tran middle find v(vout) at=5.02u
  meas tran late find v(vout) at=8.02u
  meas tran before find v(vout) at=7.02u
  set early = $&early
  set middle = $&middle
  set late = $&late
  let last = length(time) - 1
  let refill1 = v(xcore.xu1.a)[last]
  let refill2 = v(xcore.xu2.a)[last]
  let refill3 = v(xcore.xu3.a)[last]
  let stack1 = v(xcore.top1)[last]
  let stack2 = v(xcore.top2)[last]
  let stack3 = v(xcore.top3)[last]
  let drift = (late - before)*1e3
  if abs(drift) lt 0.1
    break
  end
end
write pump_open.raw
shell python3 $ROOT/benches/well_kick.py pump_open.raw --well xcore.xout.well --vout vout --og og --reservoir vres --supply vsupply --after 2e-6
let vout_v = late
let vout_drift_mv = (late - before)*1e3
let settling_runs = $runs

* C2 bottoms and the output well over the settled run as well
let c2_bottom_min_u1_v = vecmin(v(xcore.xu1.b))
if $bottom1 lt c2_bottom_min_u1_v
  let c2_bottom_min_u1_v = $bottom1
end
let c2_bottom_min_u2_v = vecmin(v(xcore.xu2.b))
if $bottom2 lt c2_bottom_min_u2_v
  let c2_bottom_min_u2_v = $bottom2
end
let c2_bottom_min_u3_v = vecmin(v(xcore.xu3.b))
if $bottom3 lt c2_bottom_min_u3_v
  let c2_bottom_min_u3_v = $bottom3
end
let well_forward_max_v = vecmax(v(xcore.top3) - v(xcore.xout.well))
let forward_out = vecmax(v(vout) - v(xcore.xout.well))
if forward_out gt well_forward_max_v
  let well_forward_max_v = forward_out
end
if $forward gt well_forward_max_v
  let well_forward_max_v = $forward
end

* supply power and the local rail over the settled run, and the rail
* before the clock starts in the first run
meas tran supply_avg avg i(vsupply) from=7.02u to=8.02u
let power_uw = -supply_avg*v(vdd)[length(time)-1]*1e6
let index = vector(length(time))
let running = time gt 1u
let drop = v(vdd) - v(vddl)
let vddl_drop_max_mv = vecmax(drop*running)*1e3
let vddl_drop_min_mv = vecmin(drop + 10*(1 - running))*1e3

* sequence margin, last pump edge to the next rising CLK edge
* A driver output is busy while it is more than 10% of VDD away from its
* idle level. Each rising edge of CLK is compared with the last busy sample
* in the 100 ns before it. PH rises before the output switch opens, and its
* later sag while D2 recharges C2 is load current, not an edge, so PH is
* left out.
let vdd_now = v(vdd)
let busy = (v(s1g) lt 0.9*vdd_now) + (v(ogb) lt 0.9*vdd_now)
let busy = busy + (v(og) gt 0.1*vdd_now) + (v(sw1) gt 0.1*vdd_now) + (v(sw2) gt 0.1*vdd_now) + (v(sw3) gt 0.1*vdd_now)
let busy = busy gt 0
let sequence_margin_ns = 1e3
let edge = 1
while edge lt 80
  meas tran rise when v(clk)=0.8 rise=$&edge
  if rise gt 7.9u
    break
  end
  let window = (time gt rise - 100n) * (time lt rise)
  let last = vecmax(time*busy*window)
  if last gt 0
    let margin = (rise - last)*1e9
    if margin lt sequence_margin_ns
      let sequence_margin_ns = margin
    end
  end
  let edge = edge + 1
end

echo "vout_v = $&vout_v"
echo "vout_drift_mv = $&vout_drift_mv"
echo "settling_runs = $&settling_runs"
echo "top_peak_v = $top_peak_v"
echo "c2_bottom_min_u1_v = $&c2_bottom_min_u1_v"
echo "c2_bottom_min_u2_v = $&c2_bottom_min_u2_v"
echo "c2_bottom_min_u3_v = $&c2_bottom_min_u3_v"
echo "well_forward_max_v = $&well_forward_max_v"
echo "power_uw = $&power_uw"
echo "vddl_drop_max_mv = $&vddl_drop_max_mv"
echo "vddl_drop_min_mv = $&vddl_drop_min_mv"
echo "vddl_idle_drop_mv = $vddl_idle_drop_mv"
echo "sequence_margin_ns = $&sequence_margin_ns"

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
