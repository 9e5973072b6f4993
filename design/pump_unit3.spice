* pump_unit3: switched Cockcroft-Walton doubler, unit 3 of the stack
.subckt pump_unit3 VDD VSS PH S1G SW BASE TOP

* doubler
* Every MIM is the same 28 um square so that one drawn unit tiles both
* capacitors. C1 and C2 are two units each.
XC1A A PH sky130_fd_pr__cap_mim_m3_1 W=28 L=28 ; C1, 3.2 pF with XC1B
XC1B A PH sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XC2A TOP B sky130_fd_pr__cap_mim_m3_1 W=28 L=28 ; C2, 3.2 pF with XC2B, sets the stack's output resistance and the headroom at ss_cold
XC2B TOP B sky130_fd_pr__cap_mim_m3_1 W=28 L=28
* D1 refills C1 during the short transfer window, so it is wider than D2
XD1 VDD VDD A VSS sky130_fd_pr__nfet_05v0_nvt W=60 L=1 nf=6 ad=18 as=18 pd=72 ps=72
* D2 charges C2 over the long idle phase
XD2 A A TOP VSS sky130_fd_pr__nfet_05v0_nvt W=20 L=1 nf=2 ad=6 as=3 pd=26 ps=13

* switches
XS1 B S1G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=2 as=2 pd=9 ps=9 ; small, a larger drain only adds loss at B
XS2 B G BASE BASE sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 nf=1 ad=0.75 as=0.75 pd=3.5 ps=3.5 ; narrowest, the top unit has the most gate drive

* S2 gate inverter
* M5 is a long PMOS load from the top of C1. Its gate is on SW so that it
* stops conducting while M6 holds the S2 gate low.
XM5 G SW A A sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 nf=1 ad=0.5 as=0.5 pd=3 ps=3 ; long, loses to M6 while PH is still high
XM6 G SW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad=0.25 as=0.25 pd=1.5 ps=1.5 ; an eighth of unit 1, so unit 1 conducts first

* S2 gate kick
* The falling S2 gate pulls the floating C2 bottom below ground through its
* overlap before the channel conducts. The gate of this small 5 V NMOS on
* SW, which rises at the same moment, returns about the same charge. It is
* a MOS capacitor because a MIM this small cannot be drawn.
XCN B SW B VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 nf=1 ad=0.25 as=0.25 pd=1.5 ps=1.5

* C2 bottom clamp
* Below about 1.2 V of VOUT the output switch conducts in idle, so TOP sits
* above VOUT and falls to it once the switch closes, and the floating C2
* bottom follows it under ground before S2 conducts. This native device,
* with its gate on VSS, conducts from about 0.2 V under ground, ahead of the
* S1 drain junction, and is off while B is at or above ground. L is 1.5
* because shorter channels leak far more from B at TOP2 during transfers at
* the fast corner.
XCL B VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt W=24 L=1.5 nf=2 ad=6 as=12 pd=25 ps=50 ; holds B above -0.3 V at ff, 1.98 V, 85 C, high RC

.ends pump_unit3
