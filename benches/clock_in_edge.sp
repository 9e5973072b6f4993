clock_in edges, delay and power into the comparator and a logic input
.option num_threads=1

.param vddl={vdd-0.08}

VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* clock pad, VDD levels, 2 ns edges behind 1 kohm
VCLKIN padsrc 0 PULSE(0 {vdd} 20n 2n 2n 48n 100n)
RCLKIN padsrc clkin 1k

XBUF vddl 0 clkin clk clock_in

* loads: the comparator, a logic cell input, and the pump driver input as 30 fF of estimated wire load
VREF vref 0 1.2
XCMP vddl 0 clk vref vref 0 0 0 0 0 0 0 cmp comparator
XLOGIC clk 0 0 vddl vddl logic sky130_fd_sc_hd__buf_1
Cdriver clk 0 30f ; estimated wire load

.control
set num_threads=1
tran 0.02n 420n
meas tran t_pad_rise when v(clkin)={vdd/2} rise=3
meas tran t_clk_rise when v(clk)={vddl/2} rise=3
meas tran t_pad_fall when v(clkin)={vdd/2} fall=3
meas tran t_clk_fall when v(clk)={vddl/2} fall=3
meas tran t10r when v(clk)={0.1*vddl} rise=3
meas tran t90r when v(clk)={0.9*vddl} rise=3
meas tran t90f when v(clk)={0.9*vddl} fall=3
meas tran t10f when v(clk)={0.1*vddl} fall=3
meas tran clk_high_max max v(clk) from=100n to=400n
meas tran i_buffer avg i(vddl) from=120n to=420n
let clk_rise_ns = (t90r - t10r) * 1e9
let clk_fall_ns = (t10f - t90f) * 1e9
let clk_delay_rise_ns = (t_clk_rise - t_pad_rise) * 1e9
let clk_delay_fall_ns = (t_clk_fall - t_pad_fall) * 1e9
let clk_duty_pct = 100 * (t_clk_fall - t_clk_rise) / 100n
print clk_rise_ns clk_fall_ns clk_delay_rise_ns clk_delay_fall_ns clk_duty_pct
.endc
.end
