* pump_driver: decision latch, transfer window, sequencing taps and 5 V output stages
.subckt pump_driver VDD VDDL VSS CLK GO PH S1G SW1 SW2 SW3 OG OGB

* clock inverter, minimum size like the rest of the VDDL logic unless noted
XCI_N CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCI_P CLKB CLK VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* decision latch, transparent while CLK is high
XLT_N GO CLK LX VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLT_P GO CLKB LX VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLI_N QB LX VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLI_P QB LX VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* keeper, long so that GO overrides it through the transmission gate
XLK_N LF QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLK_P LF QB VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLH_N LF CLKB LX VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLH_P LF CLK LX VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* T = Q and not CLK
XT_NA T QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT_NB T CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT_PA TM QB VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT_PB T CLK TM VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTI_N TB T VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTI_P TB T VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* window length
* The end of a transfer comes from an RC delay of T, since the low half of
* CLK is the only time reference. The reset switch empties the capacitor
* while T is low, so back-to-back transfers see the same delay.
XRW T RW VSS sky130_fd_pr__res_xhigh_po W=0.69 L=45 ; with XCW, ends the window near 20 ns at tt
XCW RW VSS sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 ; 0.2 pF
XRWR RW TB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; empties XCW within the high half
* slow input, so the first inverter is long to limit its crowbar current
XDW1_N DWB RW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDW1_P DWB RW VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDW2_N DW DWB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDW2_P DW DWB VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* W = T and not DW
XW_NA W TB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW_NB W DW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW_PA WM TB VDDL VDDL sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XW_PB W DW WM VDDL sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* first tap, output switch guard
XR1 W R1 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=3 ; with XC1, covers S1 opening and S2 closing
XC1 R1 VSS sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 ; 0.2 pF
XD1A_N W1B R1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1A_P W1B R1 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD1B_N W1 W1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD1B_P W1 W1B VDDL VDDL sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* second tap, level shifter guard
* The shifter closes the switch quickly but opens it slowly at low VOUT, so
* this tap rises through a small PMOS and falls through the resistor.
XR2 W1 R2 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=6 ; with XC2, covers the shifter opening at low VOUT
XR2P R2 W1B VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fills XC2 in about 1 ns
XC2 R2 VSS sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 ; 0.2 pF
XD2A_N W2B R2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2A_P W2B R2 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XD2B_N W2 W2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2B_P W2 W2B VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* S1 open = W or W2
XO_NA S1N W VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO_NB S1N W2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO_PA S1M W VDDL VDDL sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XO_PB S1N W2 S1M VDDL sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XOI_N S1P S1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XOI_P S1P S1N VDDL VDDL sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* S2 on = W and W2
XA_NA AM W VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XA_NB SWP W2 AM VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XA_PA SWP W VDDL VDDL sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XA_PB SWP W2 VDDL VDDL sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XAI_N PHP SWP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 ; drives the 64 um PH stage
XAI_P PHP SWP VDDL VDDL sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* output switch taps
* OG and OGB must not overlap high at the end of a transfer, since the
* shifter would then draw crowbar current from VOUT through MP1. W1D lags W1
* by four inverters.
XGD1_N GD1 W1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGD1_P GD1 W1 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGD2_N GD2 GD1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGD2_P GD2 GD1 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGD3_N GD3 GD2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGD3_P GD3 GD2 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGD4_N W1D GD3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGD4_P W1D GD3 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* OGP = not (W1 and W1D)
XGA_NA GAM W1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGA_NB OGP W1D GAM VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGA_PA OGP W1 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGA_PB OGP W1D VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* OBP follows W1D through two long inverters, so OGB falls just after OG
* rises and rises well after OG falls. The short overlap at the start holds
* GATEB down while the output gate falls, and costs only the weak MP2
* current.
XGE1_N GE1 W1D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGE1_P GE1 W1D VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGE2_N GE2 GE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGE2_P GE2 GE1 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGO_N GON GE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGO_P GON GE2 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGOI_N OBP GON VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGOI_P OBP GON VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* 5 V output stages on VDD
* Inputs swing to VDDL only, so each PMOS is left VDD - VDDL from full off.
* That is under 0.15 V against a 5 V threshold near 1 V.
* PH lifts three 3 pF C1 plates
XPH_N PH PHP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=2 ad=4 as=4 pd=20 ps=20 ; sinks the D1 refill current
XPH_P PH PHP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=48 L=0.5 nf=6 ad=12 as=12 pd=56 ps=56 ; lifts 9 pF in a few ns
* S1G drives three small S1 gates
XS1_N S1G S1P VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XS1_P S1G S1P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=2 as=2 pd=9 ps=9
* SW1 drives the strongest M6, SW2 and SW3 small ones
XW1_N SW1 SWP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XW1_P SW1 SWP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=3 as=3 pd=13 ps=13
XW2_N SW2 SWP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XW2_P SW2 SWP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XW3_N SW3 SWP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XW3_P SW3 SWP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=1 as=1 pd=5 ps=5
* OG high closes the output switch, OG drives the wider shifter pull-down
XOG_N OG OGP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=1 as=1 pd=5 ps=5
XOG_P OG OGP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=2 as=2 pd=9 ps=9
XOB_N OGB OBP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
XOB_P OGB OBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=1 as=1 pd=5 ps=5

* estimated wire load
CWLX LX VSS 1f
CWT T VSS 2f
CWW W VSS 2f
CWW1 W1 VSS 2f
CWW2 W2 VSS 2f
CWSWP SWP VSS 5f
CWPHP PHP VSS 5f
CWS1P S1P VSS 3f
CWPH PH VSS 20f
CWS1G S1G VSS 10f
CWSW1 SW1 VSS 5f
CWSW2 SW2 VSS 5f
CWSW3 SW3 VSS 5f
CWOG OG VSS 5f
CWOGB OGB VSS 5f
.ends pump_driver
