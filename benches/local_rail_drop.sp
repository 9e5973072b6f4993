local_rail drop below VDD with a clocked comparator, a clock buffer and a logic load
.option num_threads=1

VDD vdd 0 {vdd}
XRAIL vdd vddl 0 vref local_rail

* a second rail with no load shows the drop that the clamp holds alone, and the rail's own current
VDDU vddu 0 {vdd}
XUNLOADED vddu vddl_unloaded 0 vref local_rail

* clock pad, VDD levels, 2 ns edges behind 1 kohm
VCLKIN padsrc 0 PULSE(0 {vdd} 200n 2n 2n 48n 100n)
RCLKIN padsrc clkin 1k
XCLK vddl 0 clkin clk clock_in

* comparator on the reference, CMP into a logic buffer
VREF vrefsrc 0 1.2
RREF vrefsrc vref 1k
XMUX vddl 0 vref vref 0 inp inn cal_mux
XCMP vddl 0 clk inp inn 0 0 0 0 0 0 0 cmp comparator
XLOAD cmp 0 0 vddl vddl cmpbuf sky130_fd_sc_hd__buf_1

* The pump driver predrivers and the interface buffers are not in this deck. They stand as 2 uA
* drawn from VDDL, the upper end of their estimated average.
IREST vddl 0 2u

.control
set num_threads=1
tran 0.1n 2.2u
write local_rail_drop.raw
meas tran vddl_idle find v(vddl) at=190n
meas tran vddl_unloaded_high max v(vddl_unloaded) from=0 to=2.2u
meas tran i_rail avg i(vddu) from=1.2u to=2.2u
meas tran vddl_high max v(vddl) from=0 to=2.2u
meas tran vddl_low min v(vddl) from=1.2u to=2.2u
meas tran i_vdd avg i(vdd) from=1.2u to=2.2u
let drop_idle_mv = (v(vdd)[0] - vddl_idle) * 1e3
let drop_unloaded_mv = (v(vdd)[0] - vddl_unloaded_high) * 1e3
let rail_ua = -i_rail * 1e6
let drop_min_mv = (v(vdd)[0] - vddl_high) * 1e3
let drop_max_mv = (v(vdd)[0] - vddl_low) * 1e3
let domain_ua = -i_vdd * 1e6
print drop_idle_mv drop_unloaded_mv rail_ua drop_min_mv drop_max_mv domain_ua
.endc
.end
