lilheap divider tracking: tap error against VOUT after a cold start, steps, an overshoot and a second enable

* VOUT behind 100 ohm
* cold start with CAL falling at 1 us and a ramp that reaches 5.0 V at 13.4 us, 40 mV up at
* 20 us and back at 26 us, an overshoot to 5.2 V falling back at 20 mV/us, then a second
* calibration from 47 us with VOUT drooping under the load until CAL falls at 50.3 us
Vsrc src 0 PWL(0 0 1.4u 0 2.4u 0.663 3.4u 1.238 4.4u 1.773 5.4u 2.262 6.4u 2.709 7.4u 3.118
+ 8.4u 3.491 9.4u 3.833 10.4u 4.145 11.4u 4.430 12.4u 4.690 13.4u 5.0
+ 20u 5.0 20.1u 5.04 26u 5.04 26.1u 5.0
+ 32u 5.0 33u 5.2 36u 5.2 46u 5.0 47u 5.0 50.3u 4.934 50.8u 5.0)
Rsrc src vout 100

Xdut vout tap 0 divider

* second divider, with VOUT already near 1.2 V through calibration, as the idle stack leaves it
* at ff_hot, then the same ramp from there, reaching 5.0 V at 12.4 us
Vsrc_idle src_idle 0 PWL(0 0 0.3u 1.2 1.4u 1.2 2.4u 1.773 3.4u 2.262 4.4u 2.709 5.4u 3.118
+ 6.4u 3.491 7.4u 3.833 8.4u 4.145 9.4u 4.430 10.4u 4.690 12.4u 5.0)
Rsrc_idle src_idle vout_idle 100
Xdut_idle vout_idle tap_idle 0 divider

* local rail and reference
Vvddl vddl 0 {vdd - 0.08}
Vref vref_src 0 1.2
Rref vref_src vref 1k

* CAL from a kit buffer, as the logic drives it
Vcal cal_src 0 PWL(0 {vdd - 0.08} 1u {vdd - 0.08} 1.001u 0 47u 0 47.001u {vdd - 0.08} 50.3u {vdd - 0.08} 50.301u 0)
Xcalbuf cal_src 0 0 vddl vddl cal sky130_fd_sc_hd__buf_1
Xcalbuf_idle cal_src 0 0 vddl vddl cal_idle sky130_fd_sc_hd__buf_1

* comparator input devices at their drawn size
* The latch is not clocked, because its kickback on INP is held by the offset and whole-circuit
* benches. Drain and source sit at ground as at the end of an evaluation, where the gate loads INP
* the most. The 0.5 ns step still resolves the charge that the CAL edges put on the tap.
Xmux vddl 0 tap vref cal inp inn cal_mux
XMinp 0 inp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMinn 0 inn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xmux_idle vddl 0 tap_idle vref cal_idle inp_idle inn_idle cal_mux
XMinp_idle 0 inp_idle 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMinn_idle 0 inn_idle 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* The rail and reference are up from t = 0, as after the power-up clamp has
* released, so the mux inputs start at VREF. Starting them at 0 V instead
* kicked both taps through the INP hold capacitor.
.ic v(vref)=1.2 v(inp)=1.2 v(inn)=1.2 v(inp_idle)=1.2 v(inn_idle)=1.2

.option num_threads=1
.tran 1n 53u 0 0.5n uic

.control
set num_threads=1
run

* tap error referred to VOUT
let error = (v(tap)/0.24 - v(vout))*1000
let error_idle = (v(tap_idle)/0.24 - v(vout_idle))*1000

* ramp at 4.5, 4.9 and 5.0 V, then 300 ns, 1 us and 6 us after it
meas tran ramp_4v5_mv find error at=11.67u
meas tran ramp_4v9_mv find error at=13.08u
meas tran ramp_5v0_mv find error at=13.4u
meas tran ramp_300n_mv find error at=13.7u
meas tran ramp_1u_mv find error at=14.4u
meas tran ramp_6u_mv find error at=19.4u

* 40 mV step up and back down
meas tran step_up_300n_mv find error at=20.4u
meas tran step_up_1u_mv find error at=21.1u
meas tran step_down_300n_mv find error at=26.4u
meas tran step_down_1u_mv find error at=27.1u

* overshoot falling back through 5.1 and 5.0 V
meas tran overshoot_5v1_mv find error at=41u
meas tran overshoot_5v0_mv find error at=46u

* second calibration, after VOUT is back at 5.0 V
meas tran reenable_300n_mv find error at=51.1u
meas tran reenable_1u_mv find error at=51.8u

* start from 1.2 V, 300 ns and 1 us after CAL falls, then the ramp at 4.5 and 5.0 V and after it
meas tran idle_300n_mv find error_idle at=1.3u
meas tran idle_1u_mv find error_idle at=2u
meas tran idle_4v5_mv find error_idle at=10.67u
meas tran idle_5v0_mv find error_idle at=12.4u
meas tran idle_ramp_300n_mv find error_idle at=12.7u
meas tran idle_ramp_1u_mv find error_idle at=13.4u

let worst = 0
foreach name idle_300n_mv idle_1u_mv idle_4v5_mv idle_5v0_mv idle_ramp_300n_mv idle_ramp_1u_mv ramp_4v5_mv ramp_4v9_mv ramp_5v0_mv ramp_300n_mv ramp_1u_mv ramp_6u_mv step_up_300n_mv step_up_1u_mv step_down_300n_mv step_down_1u_mv overshoot_5v1_mv overshoot_5v0_mv reenable_300n_mv reenable_1u_mv
  if abs($name) > worst
    let worst = abs($name)
  end
end
echo "error_max_mv = $&worst"
.endc
.end
