comparator drain nodes while the trim lines move after the clock falls
.option num_threads=1

.param vddl={vdd-0.08}
.param vref=1.2

* supplies and reference
VDDL vddl 0 {vddl}
VREF vrefsrc 0 {vref}
RREF vrefsrc vref 1k

* INP 1 mV high, behind the divider tap's 1 pF
VIN insrc 0 {vref+1m}
RIN insrc tap 1k
XTAP tap 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* clock on VDDL levels, falling at 100 ns and every 100 ns after
VCLK clksrc 0 PULSE(0 {vddl} 50n 1n 1n 49n 100n)
RCLK clksrc clk 100

* trim steps
* TRIM5 alone moves its line on the side that TRIM6 selects: the n line
* rises 0.8 ns and 3 ns after the clock falls (101.8 ns, 304 ns), then the
* p line at the same delays (601.8 ns, 804 ns). TRIM6 changes while TRIM5
* is low, when no line moves.
VT5 t5src 0 PWL(0 {vddl} 101.7n {vddl} 101.8n 0 201.7n 0 201.8n {vddl} 303.9n {vddl} 304n 0
+ 501.7n 0 501.8n {vddl} 601.7n {vddl} 601.8n 0 701.7n 0 701.8n {vddl} 803.9n {vddl} 804n 0)
RT5 t5src t5 100
VT6 t6src 0 PWL(0 0 410n 0 410.1n {vddl})
RT6 t6src t6 100
VTZ tz 0 0
VCAL cal 0 0

XMUX vddl 0 tap vref cal inp inn cal_mux
XDUT vddl 0 clk inp inn t6 t5 tz tz tz tz tz cmp comparator
XLOAD cmp 0 0 vddl vddl cmpbuf sky130_fd_sc_hd__buf_1

* buffer output wire, the smallest that a logic input gets in the whole circuit
* Left bare, the buffer output kicked past the rails through its own Miller
* capacitance (0.13 V over VDDL at ff_hot, 0.33 V at ss_cold), which no
* placed cell would show.
Cwcmp cmpbuf 0 4f

.control
set num_threads=1
tran 0.01n 900n
write comparator_trim_step.raw
let drain_peak = v(xdut.dn)
meas tran dn_peak max drain_peak from=100n to=900n
let drain_peak = v(xdut.dp)
meas tran dp_peak max drain_peak from=100n to=900n
meas tran rail find v(vddl) at=100n
let drain_peak_v = (dn_peak gt dp_peak) * dn_peak + (dn_peak le dp_peak) * dp_peak
let drain_over_vddl_mv = 1000 * (drain_peak_v - rail)
print drain_peak_v drain_over_vddl_mv
.endc
.end
