logic_in edges and delay into a logic input buffer
.option num_threads=1

.param vddl={vdd-0.07}

VDDL vddl 0 {vddl}

* EN pad, VDD levels, 1 ns edges behind 1 kohm
VPAD padsrc 0 PULSE(0 {vdd} 100n 1n 1n 200n 400n)
RPAD padsrc pad 1k

XIN vddl 0 pad out logic_in

* loads: estimated wire and one logic cell input with its own output wire
Cw out 0 5f
XLOAD out 0 0 vddl vddl lbuf sky130_fd_sc_hd__buf_1
Cwl lbuf 0 4f

.control
set num_threads=1
tran 0.01n 800n
write logic_in_edge.raw
meas tran t_pad when v(pad)=0.8 rise=1
meas tran t_out when v(out)=0.8 rise=1
meas tran t_low when v(out)=0.3 rise=1
meas tran t_high when v(out)=1.2 rise=1
let rise_ns = (t_high - t_low) * 1e9
let delay_ns = (t_out - t_pad) * 1e9
print rise_ns delay_ns
.endc
.end
