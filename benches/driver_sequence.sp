driver_sequence: pump phase order and margin to the comparator's evaluation, with the real local rail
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

* comparator closing the loop on VOUT at 5.0 V
* The tap is a controlled source standing for the divider, so that the
* pulse-skipping pattern of regulation drives the sequencer.
etap tap_src 0 vout 0 0.24
rtap tap_src inp 1k
vref ref_src 0 1.2
rref ref_src inn 1k
xcmp vddl 0 clk inp inn 0 0 0 0 0 0 0 cmp comparator
xcmpbuf cmp 0 0 vddl vddl cmp_l sky130_fd_sc_hd__buf_1
cwcmp cmp_l 0 10f

* PUMP_EN from a logic buffer, with a 1 us skip
vpump pump_src 0 pwl(0 0 200n 0 201n {vdd-0.1} 1.6u {vdd-0.1} 1.601u 0 2.6u 0 2.601u {vdd-0.1})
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

* reservoir and load, near regulation
xres vout 0 reservoir
iload vout 0 1.25u
cwvout vout 0 50f

* The operating point leaves the bench's logic drawing tens of uA from
* VDDL, and with it the rail's clamp amplifier off. The amplifier starts
* where it sits in operation instead, so that VDDL does not rise past its
* level over the first clock edges while the amplifier slews.
.ic v(xrail.amp)=0.7
.ic v(vout)=5.0
.ic v(xcore.xu1.a)={2*vdd-0.25} v(xcore.xu2.a)={2*vdd-0.25} v(xcore.xu3.a)={2*vdd-0.25}
.ic v(xcore.top1)={2*vdd-0.35} v(xcore.top2)={2*vdd-0.35} v(xcore.top3)={2*vdd-0.35}

.control
set num_threads=1
tran 0.1n 4u 0 0.1n
write driver_sequence.raw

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
let transfers = 0
let edge = 1
while edge lt 40
  meas tran rise when v(clk)=0.8 rise=$&edge
  if rise gt 3.95u
    break
  end
  let window = (time gt rise - 100n) * (time lt rise)
  let last = vecmax(time*busy*window)
  if last gt 0
    let transfers = transfers + 1
    let margin = (rise - last)*1e9
    if margin lt sequence_margin_ns
      let sequence_margin_ns = margin
    end
  end
  let edge = edge + 1
end

* phase times of the first transfer after the long skip, from the falling CLK edge
meas tran clk_fall when v(clk)=0.8 fall=1 from=2.65u
meas tran s1_open when v(s1g)=0.5*v(vdd) fall=1 from=2.65u
meas tran og_close when v(og)=0.5*v(vdd) rise=1 from=2.65u
meas tran ogb_fall when v(ogb)=0.5*v(vdd) fall=1 from=2.65u
meas tran ph_fall when v(ph)=0.5*v(vdd) fall=1 from=2.65u
meas tran ph_rise when v(ph)=0.5*v(vdd) rise=1 from=2.65u
meas tran og_open when v(og)=0.5*v(vdd) fall=1 from=2.65u
meas tran ogb_rise when v(ogb)=0.5*v(vdd) rise=1 from=2.65u
meas tran s1_close when v(s1g)=0.5*v(vdd) rise=1 from=2.65u
let s1_open_ns = (s1_open - clk_fall)*1e9
let og_close_ns = (og_close - clk_fall)*1e9
let ogb_fall_ns = (ogb_fall - clk_fall)*1e9
let ph_fall_ns = (ph_fall - clk_fall)*1e9
let window_ns = (ph_rise - ph_fall)*1e9
let og_open_ns = (og_open - clk_fall)*1e9
let ogb_rise_ns = (ogb_rise - clk_fall)*1e9
let s1_close_ns = (s1_close - clk_fall)*1e9

* local rail
let running = time gt 0.3u
let drop = v(vdd) - v(vddl)
let vddl_drop_max_mv = vecmax(drop*running)*1e3
let vddl_drop_min_mv = vecmin(drop + 10*(1 - running))*1e3

echo "sequence_margin_ns = $&sequence_margin_ns"
echo "transfers = $&transfers"
echo "s1_open_ns = $&s1_open_ns"
echo "og_close_ns = $&og_close_ns"
echo "ogb_fall_ns = $&ogb_fall_ns"
echo "ph_fall_ns = $&ph_fall_ns"
echo "window_ns = $&window_ns"
echo "og_open_ns = $&og_open_ns"
echo "ogb_rise_ns = $&ogb_rise_ns"
echo "s1_close_ns = $&s1_close_ns"
echo "vddl_drop_max_mv = $&vddl_drop_max_mv"
echo "vddl_drop_min_mv = $&vddl_drop_min_mv"
.endc
.end
