lilheap cal_fsm smoke test in d_cosim with a modelled comparator

.include $ROOT/benches/cal_fsm_cosim.spice

.param vddl = {vdd - 0.08}
.param half = {0.5*vdd}
.param offset = -23.4m
.param step = 1m
.param expected = {offset < 0 ? floor(abs(offset)/step) : 0 - floor(abs(offset)/step)}

* supplies
Vvddl vddl 0 {vddl}
Vvss vss 0 0

* clock, reset and enable
* EN is dropped at 6 us and raised again at 7 us to check parking and a second calibration.
Vclk clk_src 0 PULSE(0 {vddl} 50n 1n 1n 49n 100n)
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 200n 0 202n {vddl})
Rrst rst_src rst_n 1k
Ven en_src 0 PWL(0 0 500n 0 502n {vddl} 6u {vddl} 6.002u 0 7u 0 7.002u {vddl})
Ren en_src en 1k

* comparator model
* The trip point moves by one step per trim unit, up for TRIM6 high and down
* for TRIM6 low. Once CAL is released the input follows an RC ramp started by
* PUMP_EN, which stands in for VOUT rising through the regulation point.
Btrip vtrip 0 V = offset + step*(V(trim6) > half ? 1 : -1)*(32*(V(trim5) > half) + 16*(V(trim4) > half)
+ + 8*(V(trim3) > half) + 4*(V(trim2) > half) + 2*(V(trim1) > half) + (V(trim0) > half))
Rramp pump_en ramp 1meg
Cramp ramp 0 1p
Bcmp cmp_src 0 V = (V(cal) > half ? 0 : V(ramp) - 0.3) > V(vtrip) ? vddl : 0
Rcmp cmp_src cmp 1k
Ccmp cmp 0 1p

* device under test
Xdut vddl vss clk rst_n en cmp trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal pump_en ready cal_fsm

* next-stage loads
Ctrim6 trim6 0 5f
Ctrim5 trim5 0 5f
Ctrim4 trim4 0 5f
Ctrim3 trim3 0 5f
Ctrim2 trim2 0 5f
Ctrim1 trim1 0 5f
Ctrim0 trim0 0 5f
Ccal cal 0 20f
Cready ready 0 20f

* levels read by the measurements
Vhalf half_ref 0 {half}
Vexpected expected_ref 0 {expected}

.option num_threads=1
.tran 0.5n 12u

.control
set num_threads=1
run

meas tran h find v(half_ref) at=1n > /dev/null
meas tran expected find v(expected_ref) at=1n > /dev/null

* first calibration
meas tran t_en when v(en)=$&h rise=1 > /dev/null
meas tran t_pump when v(pump_en)=$&h rise=1 > /dev/null
meas tran t_cmp when v(cmp)=$&h rise=1 from=$&t_pump > /dev/null
meas tran t_ready when v(ready)=$&h rise=1 > /dev/null
meas tran code_sign find v(trim6) at=5.5u > /dev/null
meas tran code_b5 find v(trim5) at=5.5u > /dev/null
meas tran code_b4 find v(trim4) at=5.5u > /dev/null
meas tran code_b3 find v(trim3) at=5.5u > /dev/null
meas tran code_b2 find v(trim2) at=5.5u > /dev/null
meas tran code_b1 find v(trim1) at=5.5u > /dev/null
meas tran code_b0 find v(trim0) at=5.5u > /dev/null

* parked after EN falls
meas tran park_pump find v(pump_en) at=6.6u > /dev/null
meas tran park_ready find v(ready) at=6.6u > /dev/null
meas tran park_cal find v(cal) at=6.6u > /dev/null
meas tran park_b4 find v(trim4) at=6.6u > /dev/null

* second calibration
meas tran t_en2 when v(en)=$&h rise=2 > /dev/null
meas tran t_pump2 when v(pump_en)=$&h rise=2 > /dev/null
meas tran t_ready2 when v(ready)=$&h rise=2 > /dev/null
meas tran code2_sign find v(trim6) at=11.5u > /dev/null
meas tran code2_b5 find v(trim5) at=11.5u > /dev/null
meas tran code2_b4 find v(trim4) at=11.5u > /dev/null
meas tran code2_b3 find v(trim3) at=11.5u > /dev/null
meas tran code2_b2 find v(trim2) at=11.5u > /dev/null
meas tran code2_b1 find v(trim1) at=11.5u > /dev/null
meas tran code2_b0 find v(trim0) at=11.5u > /dev/null

let magnitude = 32*(code_b5 gt h) + 16*(code_b4 gt h) + 8*(code_b3 gt h) + 4*(code_b2 gt h) + 2*(code_b1 gt h) + (code_b0 gt h)
* Adding zero prints a zero code with TRIM6 low as 0 rather than -0.
let found = magnitude*(2*(code_sign gt h) - 1) + 0
let magnitude2 = 32*(code2_b5 gt h) + 16*(code2_b4 gt h) + 8*(code2_b3 gt h) + 4*(code2_b2 gt h) + 2*(code2_b1 gt h) + (code2_b0 gt h)
let found2 = magnitude2*(2*(code2_sign gt h) - 1) + 0
let cycles = (t_pump - t_en)/100e-9
let ready_good = (t_ready gt t_pump) and (t_ready gt t_cmp) and (t_ready - t_cmp lt 200e-9) and (t_ready2 gt t_pump2)
let park_good = (park_pump lt 0.2) and (park_ready lt 0.2) and (park_cal gt h) and (park_b4 lt 0.2)
let code_good = (found eq expected) and (found2 eq expected)

echo "final_code = $&found"
echo "expected_code = $&expected"
echo "code_ok = $&code_good"
echo "cal_cycles = $&cycles"
echo "ready_ok = $&ready_good"
echo "park_ok = $&park_good"
.endc

.end
