model_pump: pump, driver, local rail and clock input with VOUT held by a source
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/design/pump_core.spice"
.option num_threads=1 method=gear

* VOUT level, stepped by the control block
.param vhold=5.0
.param refill={2*vdd-0.25} stack={2*vdd-0.35}

* supply behind 2 ohm
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 2
vrailref rail_ref 0 1.2
xrail vdd vddl 0 rail_ref local_rail

* 10 MHz clock pad behind 50 ohm, 1 ns edges
vclock clk_src 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclock clk_src clkin 50
xclock vddl 0 clkin clk clock_in
cwclk clk 0 40f

* transfer pattern
* Idle to 2 us so the stack refills completely, one transfer at 2.05 us,
* idle again, a transfer every cycle from 3.05 to 4.85 us, three idle
* cycles and one more transfer at 5.25 us.
vcmp cmp_src 0 0
rcmp cmp_src cmp_l 1k
vpump pump_src 0 pwl(0 0 2u 0 2.001u {vdd-0.1} 2.099u {vdd-0.1} 2.1u 0 3u 0 3.001u {vdd-0.1}
+ 4.899u {vdd-0.1} 4.9u 0 5.2u 0 5.201u {vdd-0.1} 5.299u {vdd-0.1} 5.3u 0)
rpump pump_src pump_en 1k
xgo cmp_l pump_en 0 0 vddl vddl go sky130_fd_sc_hd__and2b_1
cwgo go 0 5f

* comparator clock pin and average draw, as in pump_open
ccmpclk clk 0 15f
icmp vddl 0 4u

xdrv vdd vddl 0 clk go ph s1g sw1 sw2 sw3 og ogb pump_driver
xcore vdd 0 ph s1g sw1 sw2 sw3 og ogb vout pump_core
cwph ph 0 30f
cws1g s1g 0 30f
cwsw1 sw1 0 10f
cwsw2 sw2 0 10f
cwsw3 sw3 0 10f
cwog og 0 10f
cwogb ogb 0 10f

* reservoir, held at vhold through 100 ohm
xres vout 0 reservoir
cwvout vout 0 50f
vhold hold_src 0 {vhold}
rhold hold_src vout 100

.ic v(vout)={vhold}
.ic v(xcore.xu1.a)={refill} v(xcore.xu2.a)={refill} v(xcore.xu3.a)={refill}
.ic v(xcore.top1)={stack} v(xcore.top2)={stack} v(xcore.top3)={stack}

.control
set num_threads=1
save v(vout) i(vhold) v(clk)
foreach level @LEVELS@
  alterparam vhold = $level
  reset
  tran 0.5n 5.6u 0 0.5n
  meas tran skip_charge integ i(vhold) from=2.01u to=2.99u
  meas tran run_current avg i(vhold) from=3.8u to=4.8u
  meas tran short_charge integ i(vhold) from=5.2u to=5.6u
  echo "level = $level"
  echo "skip_charge_c = $&skip_charge"
  echo "run_current_a = $&run_current"
  echo "short_charge_c = $&short_charge"
  destroy all
end
.endc
.end
