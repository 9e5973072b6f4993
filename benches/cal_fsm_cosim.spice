* cal_fsm simulation stand-in: Verilated RTL in d_cosim behind kit buffers

.subckt cal_fsm VDDL VSS CLK RST_N EN CMP TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL PUMP_EN READY

* input buffers
* Each input passes a buf_1 on VDDL so that the driving block sees a real
* gate load and the bridge sees a restored edge.
Xbuf_clk   CLK   VSS VSS VDDL VDDL clk_b   sky130_fd_sc_hd__buf_1
Xbuf_rst_n RST_N VSS VSS VDDL VDDL rst_n_b sky130_fd_sc_hd__buf_1
Xbuf_en    EN    VSS VSS VDDL VDDL en_b    sky130_fd_sc_hd__buf_1
Xbuf_cmp   CMP   VSS VSS VDDL VDDL cmp_b   sky130_fd_sc_hd__buf_1

* estimated wire load, routing into the logic block and a flop pin each
* An unloaded buffer output kicked 0.3 V past the rails through its own
* Miller capacitance, which no placed cell would show.
Cw_clk   clk_b   VSS 6f
Cw_rst_n rst_n_b VSS 4f
Cw_en    en_b    VSS 4f
Cw_cmp   cmp_b   VSS 4f

* supply current
* The logic in d_cosim draws no supply current, so its current is drawn
* here as the flow's power report gives it (routed cal_fsm, typical
* Liberty, 1.8 V, 10 MHz): 16.7 uW with the state registers clocked and
* 1.11 uW with the clock gate closed, as it is once READY and EN are both
* high. Each is an equivalent capacitance switched once a clock period
* (515 fF and 34.3 fF), drawn as its cycle average, so the current follows
* VDDL. A filtered copy of the clock marks when the clock runs, because
* nothing switches before the first edge.
.param logic_clocked=515f logic_gated=34.3f clock_rate=10meg
Eclock_copy clock_copy VSS clk_b VSS 1
Rclock_copy clock_copy clock_level 100k
Cclock_copy clock_level VSS 2p
Blogic VDDL VSS I = {clock_rate} * V(VDDL, VSS)
+ * min(1, max(0, 4 * V(clock_level, VSS) / max(V(VDDL, VSS), 0.1)))
+ * ({logic_gated} + ({logic_clocked} - {logic_gated})
+ * (1 - u(V(ready_a, VSS) - 0.5 * V(VDDL, VSS)) * u(V(en_b, VSS) - 0.5 * V(VDDL, VSS))))

* analog to digital
Aclk   [clk_b]   [clk_d]   cal_fsm_in
Arst_n [rst_n_b] [rst_n_d] cal_fsm_in
Aen    [en_b]    [en_d]    cal_fsm_in
Acmp   [cmp_b]   [cmp_d]   cal_fsm_in
.model cal_fsm_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=50p fall_delay=50p

* state machine
* The delay stands for the clock-to-output time of a kit flop. The library
* is built by make all, and its vector order is clk rst_n en cmp in and
* trim[6:0] cal pump_en ready out. Keep to one instance per deck, because
* the Verilator shim of ngspice holds its last outputs in one static array
* that a second instance of the same library would share.
Acore [clk_d rst_n_d en_d cmp_d]
+ [trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d pump_en_d ready_d] cal_fsm_core
.model cal_fsm_core d_cosim simulation="$ROOT/build/cosim/cal_fsm_cosim.so" delay=400p

* digital to analog
* The bridge high level sits under VDDL on purpose, so that the buffers below
* set the edges and the levels the analog blocks see.
Atrim6   [trim6_d]   [trim6_a]   cal_fsm_out
Atrim5   [trim5_d]   [trim5_a]   cal_fsm_out
Atrim4   [trim4_d]   [trim4_a]   cal_fsm_out
Atrim3   [trim3_d]   [trim3_a]   cal_fsm_out
Atrim2   [trim2_d]   [trim2_a]   cal_fsm_out
Atrim1   [trim1_d]   [trim1_a]   cal_fsm_out
Atrim0   [trim0_d]   [trim0_a]   cal_fsm_out
Acal     [cal_d]     [cal_a]     cal_fsm_out
Apump_en [pump_en_d] [pump_en_a] cal_fsm_out
Aready   [ready_d]   [ready_a]   cal_fsm_out
.model cal_fsm_out dac_bridge out_low=0 out_high={vdd - 0.15} out_undef={0.5*vdd}
+ input_load=1f t_rise=200p t_fall=200p

* output buffers
Xbuf_trim6   trim6_a   VSS VSS VDDL VDDL TRIM6   sky130_fd_sc_hd__buf_1
Xbuf_trim5   trim5_a   VSS VSS VDDL VDDL TRIM5   sky130_fd_sc_hd__buf_1
Xbuf_trim4   trim4_a   VSS VSS VDDL VDDL TRIM4   sky130_fd_sc_hd__buf_1
Xbuf_trim3   trim3_a   VSS VSS VDDL VDDL TRIM3   sky130_fd_sc_hd__buf_1
Xbuf_trim2   trim2_a   VSS VSS VDDL VDDL TRIM2   sky130_fd_sc_hd__buf_1
Xbuf_trim1   trim1_a   VSS VSS VDDL VDDL TRIM1   sky130_fd_sc_hd__buf_1
Xbuf_trim0   trim0_a   VSS VSS VDDL VDDL TRIM0   sky130_fd_sc_hd__buf_1
Xbuf_cal     cal_a     VSS VSS VDDL VDDL CAL     sky130_fd_sc_hd__buf_1
Xbuf_pump_en pump_en_a VSS VSS VDDL VDDL PUMP_EN sky130_fd_sc_hd__buf_1
Xbuf_ready   ready_a   VSS VSS VDDL VDDL READY   sky130_fd_sc_hd__buf_1

.ends cal_fsm
