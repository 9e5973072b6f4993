* lilheap top level
.subckt lilheap VDD VSS CLKIN VREF EN RST_N VOUT READY

* supply and inputs
Xrail VDD VDDL VSS VREF local_rail
Xclock VDDL VSS CLKIN CLK clock_in
Xenable VDDL VSS EN EN_L logic_in
Xreset VDDL VSS RST_N RST_L logic_in

* calibration logic, interface buffers included
Xlogic VDDL VSS CLK RST_L EN_L CMP_L TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL PUMP_EN READY cal_fsm

* sense path
Xdivider VOUT TAP VSS divider
Xmux VDDL VSS TAP VREF CAL INP INN cal_mux
Xcomparator VDDL VSS CLK INP INN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP comparator
Xcmpbuf CMP VSS VSS VDDL VDDL CMP_L sky130_fd_sc_hd__buf_1

* pulse-skipping gate, GO = PUMP_EN and not CMP
Xgo CMP_L PUMP_EN VSS VSS VDDL VDDL GO sky130_fd_sc_hd__and2b_1

* pump
Xdriver VDD VDDL VSS CLK GO PH S1G SW1 SW2 SW3 OG OGB pump_driver
Xcore VDD VSS PH S1G SW1 SW2 SW3 OG OGB VOUT pump_core
Xreservoir VOUT VSS reservoir

* estimated wire loads
Cw_clk CLK VSS 40f
Cw_go GO VSS 5f
Cw_cmp CMP_L VSS 10f
Cw_en EN_L VSS 5f
Cw_rst RST_L VSS 5f
Cw_tap TAP VSS 5f
Cw_inp INP VSS 5f
Cw_inn INN VSS 5f
Cw_ph PH VSS 30f
Cw_s1g S1G VSS 30f
Cw_sw1 SW1 VSS 10f
Cw_sw2 SW2 VSS 10f
Cw_sw3 SW3 VSS 10f
Cw_og OG VSS 10f
Cw_ogb OGB VSS 10f
Cw_vout VOUT VSS 50f
.ends lilheap
