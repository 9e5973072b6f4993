lilheap sense path at power-up with the reference present before the supply

* supply behind 2 ohm, ramped in 1 us, and the local rail
Vsupply vdd_src 0 PWL(0 0 1u {vdd})
Rsupply vdd_src vdd 2
Xrail vdd vddl 0 vref local_rail

* reference at full value from t = 0, behind 1 kohm
Vref vref_src 0 1.2
Rref vref_src vref 1k

* 10 MHz clock on VDD levels from 1.5 us, through the input buffer
Vclock clk_src 0 PULSE(0 {vdd} 1.5u 1n 1n 49n 100n)
Rclock clk_src clkin 50
Xclock vddl 0 clkin clk clock_in

* CAL from a kit buffer, high from reset and released 3.3 us after enable at 2 us
Vcal cal_src 0 PWL(0 {vdd} 5.3u {vdd} 5.302u 0)
Rcal cal_src cal_pin 1k
Xcalin vddl 0 cal_pin cal_l clock_in
Xcalbuf cal_l 0 0 vddl vddl cal sky130_fd_sc_hd__buf_1

* sense path, pump parked with VOUT on the reservoir at 0 V
Xres vout 0 reservoir
Xdivider vout tap 0 divider
Xmux vddl 0 tap vref cal inp inn cal_mux
Vtz tz 0 0
Xcmp vddl 0 clk inp inn tz tz tz tz tz tz tz cmp comparator
Xload cmp 0 0 vddl vddl cmpbuf sky130_fd_sc_hd__buf_1

.option num_threads=1
.tran 1n 7u 0 1n uic

.control
set num_threads=1
run

* tap as a VOUT-referred error, since VOUT stays at 0 V
let error = v(tap)/0.24*1000
meas tran tap_peak_mv max error from=0 to=5.3u
meas tran tap_released_mv find error at=6.3u
meas tran inp_before_release_v find v(inp) at=5.2u
meas tran vddl_at_release_v find v(vddl) at=5.2u
.endc
.end
