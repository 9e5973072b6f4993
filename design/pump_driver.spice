* pump_driver: decision latch, gate-delay sequencer and 5 V output stages
.subckt pump_driver VDD VDDL VSS CLK GO PH S1G SW1 SW2 SW3 OG OGB

* clock inverter, minimum size like the rest of the VDDL logic unless noted
XCI_N CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCI_P CLKB CLK VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* The sharp CLK edge kicks the lightly loaded CLKB past a rail before the
* inverter switches, so CLKB carries a MOS load to each rail.
XCI_C VSS CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCI_CP VDDL CLKB VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the same against the falling CLK edge

* decision latch, transparent while CLK is high
XLT_N GO CLK LX VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLT_P GO CLKB LX VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLI_N QB LX VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; holds QB against the CLK wire beside it
XLI_P QB LX VDDL VDDL sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; twice XLI_N, as elsewhere

* Both latch nodes carry a MOS load to each rail. The drawn CLK wire runs
* beside QB (4.6 fF), and every CLK edge kicks LX through the gates of both
* transmission gates, so either node was kicked about 0.15 V past a rail.
* The load on the rail that a node sits at is the inverted one, and so the
* one that counts. QB settles while CLK is high and T reads it only when CLK
* falls, so the loads cost the transfer no time.
XLX_CN VSS LX VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 15 fF
XLX_CP VDDL LX VDDL VDDL sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as XLX_CN
XQB_CN VSS QB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; about five times the CLK coupling
XQB_CP VDDL QB VDDL VDDL sky130_fd_pr__pfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same as XQB_CN
* The keeper is cut off by its own gate while the latch is transparent, so
* it needs no weak device. A short keeper holds LF against the gate kick of
* the hold gate as CLK falls.
XLK_N LF QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLK_P LF QB VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLH_N LF CLKB LX VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLH_P LF CLK LX VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* T = Q and not CLK, the start of every transfer
XT_NA T QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT_NB T CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT_PA TM QB VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT_PB T CLK TM VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* TM floats at VDDL between transfers and CLK kicks it upwards through
* XT_PB, so it carries a MOS load to keep it within the rail
XT_C VSS TM VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* T lies beside S1N (3.1 fF drawn), which rises at the end of each transfer
* while T is held high through the two series PMOS
XT_CT VSS T VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sequencer
* Every edge of a transfer is a tap of one chain of current-starved
* inverters started by T. Each stage has short switches, long current
* limiters with their gates on the rails and a MOS load, so its delay
* follows the process, supply and temperature corners and no tap node is
* kicked past a rail. The chain only toggles on a transfer. Each pump phase
* is the AND of an earlier tap and the inverse of a later one, and the taps
* fall again in chain order after CLK rises, so no phase glitches.
* Every MOS load (XQ*_C) is sized together with the drawn wiring of its
* node, so that load and wiring give the stage its delay at ss_cold. Where
* the wiring alone already gives that delay the load is left at minimum
* length, and the first stages then run about 1 ns late in all.

* first pair, S1 open to output switch closed
XQ1A_NS MID1 T MID1N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ1A_NL MID1N VDDL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ1A_PS MID1 T MID1P VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ1A_PL MID1P VSS VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ1A_C VSS MID1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; with 6 fF of drawn wiring
* T has a sharp edge, so the limiter nodes of this first stage are loaded
* against the switch gate kick
XQ1A_CN VSS MID1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ1A_CP VSS MID1P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ1B_NS TAP1 MID1 TAP1N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ1B_NL TAP1N VDDL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ1B_PS TAP1 MID1 TAP1P VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ1B_PL TAP1P VSS VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ1B_C VSS TAP1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; with 8 fF of drawn wiring

* second pair, output switch closed to S2 conducting
XQ2A_NS MID2 TAP1 MID2N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ2A_NL MID2N VDDL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ2A_PS MID2 TAP1 MID2P VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ2A_PL MID2P VSS VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2A_C VSS MID2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; with 7 fF of drawn wiring
XQ2B_NS TAP2 MID2 TAP2N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ2B_NL TAP2N VDDL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ2B_PS TAP2 MID2 TAP2P VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ2B_PL TAP2P VSS VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2B_C VSS TAP2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; with 9 fF of drawn wiring

* third pair, the transfer window and C1 refill
XQ3A_NS MID3 TAP2 MID3N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ3A_NL MID3N VDDL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ3A_PS MID3 TAP2 MID3P VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ3A_PL MID3P VSS VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ3A_C VSS MID3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.95 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; with 8 fF of drawn wiring
XQ3B_NS TAP3 MID3 TAP3N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ3B_NL TAP3N VDDL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ3B_PS TAP3 MID3 TAP3P VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ3B_PL TAP3P VSS VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ3B_C VSS TAP3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; with 8 fF of drawn wiring

* fourth pair, S2 open to output switch released
XQ4A_NS MID4 TAP3 MID4N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ4A_NL MID4N VDDL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ4A_PS MID4 TAP3 MID4P VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ4A_PL MID4P VSS VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ4A_C VSS MID4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; with 6 fF of drawn wiring
XQ4B_NS TAP4 MID4 TAP4N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ4B_NL TAP4N VDDL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ4B_PS TAP4 MID4 TAP4P VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ4B_PL TAP4P VSS VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ4B_C VSS TAP4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; with 7 fF of drawn wiring

* fifth pair, output switch opening to S1 closed
* This guard covers the level shifter opening the output switch at VOUT
* near 5 V at ss_cold. Below about 2 V of VOUT the shifter is slower and S1
* can close first, which costs some charge on each start-up transfer. The
* shifter opens the switch reliably from about 1.2 V at ss_cold.
XQ5A_NS MID5 TAP4 MID5N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ5A_NL MID5N VDDL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ5A_PS MID5 TAP4 MID5P VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ5A_PL MID5P VSS VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ5A_C VSS MID5 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1.05 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; with 8 fF of drawn wiring
XQ5B_NS TAP5 MID5 TAP5N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ5B_NL TAP5N VDDL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ5B_PS TAP5 MID5 TAP5P VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ5B_PL TAP5P VSS VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ5B_C VSS TAP5 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; with 5 fF of drawn wiring

* tap inverses, which also sharpen the slow tap edges
XI3_N TAP3B TAP3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3_P TAP3B TAP3 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI4_N TAP4B TAP4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI4_P TAP4B TAP4 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI5_N TAP5B TAP5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI5_P TAP5B TAP5 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* late copy of TAP4 for OGB, one starved stage behind
XI6_N LATE4 MID5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI6_P LATE4 MID5 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI7_N LATE4B LATE4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI7_P LATE4B LATE4 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* S1 open = T and not TAP5
XO_NA S1N T S1M VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO_NB S1M TAP5B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO_PA S1N T VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO_PB S1N TAP5B VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* T rises beside S1N at the start of a transfer and kicks it up before the gate pulls it down
XO_C VSS S1N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOI_N S1P S1N VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XOI_P S1P S1N VDDL VDDL sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* S2 on = TAP2 and not TAP3
XA_NA SWP TAP2 AM VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XA_NB AM TAP3B VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XA_PA SWP TAP2 VDDL VDDL sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XA_PB SWP TAP3B VDDL VDDL sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XAI_N PHP SWP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 ; drives the 64 um PH stage
XAI_P PHP SWP VDDL VDDL sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* output switch closed = TAP1 and not TAP4
XG_NA OGP TAP1 GM VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG_NB GM TAP4B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG_PA OGP TAP1 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XG_PB OGP TAP4B VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OGB low = TAP1 and not LATE4
* OGB falls one gate after OG rises and rises one starved stage after OG
* falls. OGB used to fall a starved stage late, and over that overlap MN1
* fought a fully on MP1 in the shifter, which cost about 0.7 pC from VOUT
* a transfer. The gap at the end keeps the shifter pull-downs from fighting
* through the loads.
XB_NA OBN TAP1 BM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB_NB BM LATE4B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB_PA OBN TAP1 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB_PB OBN LATE4B VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBI_N OBP OBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; holds OBP against the drain swing of the OGB stage
XBI_P OBP OBN VDDL VDDL sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* 5 V output stages on VDD
* Inputs swing to VDDL only, so each PMOS is left VDD - VDDL from full off.
* That is under 0.1 V against a 5 V threshold near 1 V.
* PH lifts the C1 plates of three units
XPH_N PH PHP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=2 ad=4 as=4 pd=20 ps=20 ; sinks the D1 refill current
XPH_P PH PHP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=48 L=0.5 nf=6 ad=12 as=12 pd=56 ps=56 ; lifts about 10 pF in a few ns
* S1G drives three small S1 gates, S1G = not S1P
XS1_N S1G S1P VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 nf=1 ad=1.5 as=1.5 pd=7 ps=7
XS1_P S1G S1P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=2 as=4 pd=10 ps=18 ; S1 closes well before the comparator evaluates at ss_cold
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

.ends pump_driver
