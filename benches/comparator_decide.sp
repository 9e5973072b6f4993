comparator decisions at 1 mV and 0.5 mV overdrive, delay and power
.option num_threads=1

.param vddl={vdd-0.08}
.param vref=1.2

* supplies and reference
VDDL vddl 0 {vddl}
VREF vrefsrc 0 {vref}
RREF vrefsrc vref 1k

* INP steps by cycle: +1 mV, -1 mV, +0.5 mV, -0.5 mV, +1 mV, behind the divider tap's 1 pF
VIN insrc 0 PWL(0 {vref+1m} 140n {vref+1m} 141n {vref-1m} 240n {vref-1m} 241n {vref+0.5m} 340n {vref+0.5m} 341n {vref-0.5m} 440n {vref-0.5m} 441n {vref+1m})
RIN insrc tap 1k
XTAP tap 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* clock on VDDL levels, 1 ns edges behind 100 ohm
VCLK clksrc 0 PULSE(0 {vddl} 50n 1n 1n 49n 100n)
RCLK clksrc clk 100

* trim at zero, CAL low
VT6 t6 0 0
VTZ tz 0 0
VCAL cal 0 0

XMUX vddl 0 tap vref cal inp inn cal_mux
XDUT vddl 0 clk inp inn t6 tz tz tz tz tz tz cmp comparator
XLOAD cmp 0 0 vddl vddl cmpbuf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
tran 0.02n 500n
meas tran rail find v(vddl) at=95n
meas tran d1 find v(cmp) at=95n
meas tran d2 find v(cmp) at=195n
meas tran d3 find v(cmp) at=295n
meas tran d4 find v(cmp) at=395n
meas tran d5 find v(cmp) at=495n
meas tran t_edge_fall when v(clk)={vddl/2} rise=2
meas tran t_edge_rise when v(clk)={vddl/2} rise=3
meas tran t_cmp_fall when v(cmp)={vddl/2} fall=1 from=140n
meas tran t_cmp_rise when v(cmp)={vddl/2} rise=1 from=240n
meas tran i_domain avg i(vddl) from=100n to=500n
let decisions_ok = (d1 gt 0.8*rail) * (d2 lt 0.2*rail) * (d3 gt 0.8*rail) * (d4 lt 0.2*rail) * (d5 gt 0.8*rail)
let delay_fall_ns = (t_cmp_fall - t_edge_fall) * 1e9
let delay_rise_ns = (t_cmp_rise - t_edge_rise) * 1e9
let power_uw = -i_domain * rail * 1e6
print decisions_ok delay_fall_ns delay_rise_ns power_uw
.endc
.end
