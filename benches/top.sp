* lilheap whole circuit: enable, calibration, start-up from 0 V and regulation
.include $ROOT/design/lilheap.spice
.include $ROOT/design/pump_core.spice
.include $ROOT/benches/cal_fsm_cosim.spice
.include $ROOT/build/save/top_save.spice

* supply behind 2 ohm, ramped in 1 us
Vsupply vdd_src 0 PWL(0 0 1u {vdd})
Rsupply vdd_src vdd_pin 2

* 10 MHz clock behind 50 ohm, 1 ns edges
Vclock clk_src 0 PULSE(0 {vdd} 1.5u 1n 1n 49n 100n)
Rclock clk_src clkin_pin 50

* reference behind 1 kohm, at full value before the supply ramps
Vref vref_src 0 1.2
Rref vref_src vref_pin 1k

* reset released at 1.2 us, enable at 2 us
Vreset rst_src 0 PWL(0 0 1.2u 0 1.202u {vdd})
Rreset rst_src rstn_pin 1k
Venable en_src 0 PWL(0 0 2u 0 2.002u {vdd})
Renable en_src en_pin 1k

* solver marks
* Breakpoints every 1 to 1.5 ns over the first 8.5 ns of each evaluation
* restart the solver with short steps. Gear with long steps otherwise holds
* a nearly balanced latch for a whole evaluation. Nothing connects to them.
Vmark1 mark1 0 PULSE(0 1 1.5u 1n 1n 1n 100n)
Rmark1 mark1 0 1meg
Vmark2 mark2 0 PULSE(0 1 1.504u 1.5n 1.5n 1.5n 100n)
Rmark2 mark2 0 1meg

* sensor load
Iload vout 0 1u

Xdut vdd_pin 0 clkin_pin vref_pin en_pin rstn_pin vout ready lilheap
Cready ready 0 20f

.ic v(vout)=0
.option method=gear

* run length
* The run ends 42 us after EN, so the 15 us regulation window of the figures
* still follows a READY as late as 27 us after EN. Leave trtol at the 1 that
* ngspice sets once XSPICE bridges are present: the default of 7 halves the
* time points but reads the output switch's gate undershoot 38 mV short.
.control
set num_threads=1
tran 0.5n 44u 0 4n uic
write top.raw
.endc
.end
