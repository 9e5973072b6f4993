* StrongARM comparator with capacitive offset trim

.subckt comparator VDDL VSS CLK INP INN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP

* latch core
XMT tail CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel limits the evaluation current, decision still under 2 ns at ss_cold
XMIP dp INP tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; WL of 2 um2 keeps pair sigma near 3 mV
XMIN dn INN tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; matched to XMIP
XMNP outn outp dp VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration gain, small next to the input pair
XMNN outp outn dn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XMNP
XMPP outn outp VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; restores the high output within the high half
XMPN outp outn VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XMPP

* precharge
XMRON outn CLK VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, resets within the low half
XMROP outp CLK VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matched to XMRON
XMRDP dp CLK VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, the drain nodes with their trim load settle well within 50 ns
XMRDN dn CLK VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matched to XMRDP

* Inverters isolate the latch outputs from the SR latch. Both are low during precharge whatever
* the stored result, so the latch load does not depend on the previous decision. A NAND latch
* hung directly on outp and outn gave several millivolts of hysteresis at ff_hot.
XIP outp setp VDDL VSS comparator_inv
XIN outn setn VDDL VSS comparator_inv

* SR latch, NOR pair
XL1 q setp qb VDDL VSS comparator_nor2
XL2 qb setn q VDDL VSS comparator_nor2

* output stage, with a dummy on q to balance the latch
XOUT qb CMP VDDL VSS comparator_inv
XDUM q qdummy VDDL VSS comparator_inv

* output edge loads
* Unloaded, CMP rose in 0.1 ns at ff_hot and kicked the logic's input buffer
* node 78 mV above VDDL through its Miller capacitance. A gate capacitor to
* each rail slows the edge, and the dummy output carries the same so that q
* and qb see equal Miller loads.
XOCN VSS CMP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOCP VDDL CMP VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XODN VSS qdummy VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XODP VDDL qdummy VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim decode
* Every control line is driven by an inverter, so its source impedance is the same whatever the
* side bit is. A NAND here let the drain swing bounce the lines by a different amount on each side
* and moved the trip point by 8 mV between codes +0 and -0.
XT6 TRIM6 trim6b VDDL VSS comparator_inv
XB0 TRIM0 trimb0 VDDL VSS comparator_inv
XB1 TRIM1 trimb1 VDDL VSS comparator_inv
XB2 TRIM2 trimb2 VDDL VSS comparator_inv
XB3 TRIM3 trimb3 VDDL VSS comparator_inv
XB4 TRIM4 trimb4 VDDL VSS comparator_inv
XB5 TRIM5 trimb5 VDDL VSS comparator_inv
XSP0 selp0 trimb0 trim6b VDDL VSS comparator_nor2
XSP1 selp1 trimb1 trim6b VDDL VSS comparator_nor2
XSP2 selp2 trimb2 trim6b VDDL VSS comparator_nor2
XSP3 selp3 trimb3 trim6b VDDL VSS comparator_nor2
XSP4 selp4 trimb4 trim6b VDDL VSS comparator_nor2
XSP5 selp5 trimb5 trim6b VDDL VSS comparator_nor2
XSN0 seln0 trimb0 TRIM6 VDDL VSS comparator_nor2
XSN1 seln1 trimb1 TRIM6 VDDL VSS comparator_nor2
XSN2 seln2 trimb2 TRIM6 VDDL VSS comparator_nor2
XSN3 seln3 trimb3 TRIM6 VDDL VSS comparator_nor2
XSN4 seln4 trimb4 TRIM6 VDDL VSS comparator_nor2
XSN5 seln5 trimb5 TRIM6 VDDL VSS comparator_nor2

* select node loads
* A falling NOR input pulls its low select node below ground through the
* gate overlap, 0.13 V at ff_hot while the line above it was high. A PMOS
* gate capacitor to VDDL, inverted while the node is low, holds the dip.
XSPC0 VDDL selp0 VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPC1 VDDL selp1 VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPC2 VDDL selp2 VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPC3 VDDL selp3 VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPC4 VDDL selp4 VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPC5 VDDL selp5 VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNC0 VDDL seln0 VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNC1 VDDL seln1 VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNC2 VDDL seln2 VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNC3 VDDL seln3 VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNC4 VDDL seln4 VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNC5 VDDL seln5 VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control line drivers
* One minimum inverter a line, into the line load below. The load, not the
* driver, holds the line against the drain swing.
XDP0 selp0 ctlp0 VDDL VSS comparator_inv
XDP1 selp1 ctlp1 VDDL VSS comparator_inv
XDP2 selp2 ctlp2 VDDL VSS comparator_inv
XDP3 selp3 ctlp3 VDDL VSS comparator_inv
XDP4 selp4 ctlp4 VDDL VSS comparator_inv
XDP5 selp5 ctlp5 VDDL VSS comparator_inv
XDN0 seln0 ctln0 VDDL VSS comparator_inv
XDN1 seln1 ctln1 VDDL VSS comparator_inv
XDN2 seln2 ctln2 VDDL VSS comparator_inv
XDN3 seln3 ctln3 VDDL VSS comparator_inv
XDN4 seln4 ctln4 VDDL VSS comparator_inv
XDN5 seln5 ctln5 VDDL VSS comparator_inv

* trim varactors, binary weighted by finger count
* A unit is an NMOS gate on the drain node with source and drain on a control line. The control
* line low inverts the channel and adds the gate capacitance, high leaves only the overlap.
* The minimum unit gives a step near 1.5 mV at ff_hot and a range near 48 mV at ss_cold.
XCP0 ctlp0 dp ctlp0 VSS sky130_fd_pr__nfet_01v8 W={wu} L={lu} nf=1 ad={au} as={au} pd={pu} ps={pu}
XCP1 ctlp1 dp ctlp1 VSS sky130_fd_pr__nfet_01v8 W={2*wu} L={lu} nf=2 ad={au} as={2*au} pd={pu} ps={2*pu}
XCP2 ctlp2 dp ctlp2 VSS sky130_fd_pr__nfet_01v8 W={4*wu} L={lu} nf=4 ad={2*au} as={3*au} pd={2*pu} ps={3*pu}
XCP3 ctlp3 dp ctlp3 VSS sky130_fd_pr__nfet_01v8 W={8*wu} L={lu} nf=8 ad={4*au} as={5*au} pd={4*pu} ps={5*pu}
XCP4 ctlp4 dp ctlp4 VSS sky130_fd_pr__nfet_01v8 W={16*wu} L={lu} nf=16 ad={8*au} as={9*au} pd={8*pu} ps={9*pu}
XCP5 ctlp5 dp ctlp5 VSS sky130_fd_pr__nfet_01v8 W={32*wu} L={lu} nf=32 ad={16*au} as={17*au} pd={16*pu} ps={17*pu}
XCN0 ctln0 dn ctln0 VSS sky130_fd_pr__nfet_01v8 W={wu} L={lu} nf=1 ad={au} as={au} pd={pu} ps={pu}
XCN1 ctln1 dn ctln1 VSS sky130_fd_pr__nfet_01v8 W={2*wu} L={lu} nf=2 ad={au} as={2*au} pd={pu} ps={2*pu}
XCN2 ctln2 dn ctln2 VSS sky130_fd_pr__nfet_01v8 W={4*wu} L={lu} nf=4 ad={2*au} as={3*au} pd={2*pu} ps={3*pu}
XCN3 ctln3 dn ctln3 VSS sky130_fd_pr__nfet_01v8 W={8*wu} L={lu} nf=8 ad={4*au} as={5*au} pd={4*pu} ps={5*pu}
XCN4 ctln4 dn ctln4 VSS sky130_fd_pr__nfet_01v8 W={16*wu} L={lu} nf=16 ad={8*au} as={9*au} pd={8*pu} ps={9*pu}
XCN5 ctln5 dn ctln5 VSS sky130_fd_pr__nfet_01v8 W={32*wu} L={lu} nf=32 ad={16*au} as={17*au} pd={16*pu} ps={17*pu}

* control line loads
* A line that rises while its drain node sits at VDDL pushes the varactor's
* channel charge into that node faster than the precharge device can take
* it, and with bare lines dn peaked 0.5 V above VDDL. A gate capacitor of
* about 25 times its varactor on every line slows the edge to about 5 ns at
* ff_hot, so the precharge device keeps up. The PMOS to VDDL is inverted
* while the line is low, when the varactor couples most, and the NMOS to
* VSS holds a high line, which the drain swing otherwise lifts above VDDL.
XKP0 VDDL ctlp0 VDDL VDDL sky130_fd_pr__pfet_01v8 W={wk} L={lk} nf=1 ad={ak} as={ak} pd={pk} ps={pk}
XJP0 VSS ctlp0 VSS VSS sky130_fd_pr__nfet_01v8 W={wk} L={lk} nf=1 ad={ak} as={ak} pd={pk} ps={pk}
XKP1 VDDL ctlp1 VDDL VDDL sky130_fd_pr__pfet_01v8 W={2*wk} L={lk} nf=2 ad={ak} as={2*ak} pd={pk} ps={2*pk}
XJP1 VSS ctlp1 VSS VSS sky130_fd_pr__nfet_01v8 W={2*wk} L={lk} nf=2 ad={ak} as={2*ak} pd={pk} ps={2*pk}
XKP2 VDDL ctlp2 VDDL VDDL sky130_fd_pr__pfet_01v8 W={4*wk} L={lk} nf=4 ad={2*ak} as={3*ak} pd={2*pk} ps={3*pk}
XJP2 VSS ctlp2 VSS VSS sky130_fd_pr__nfet_01v8 W={4*wk} L={lk} nf=4 ad={2*ak} as={3*ak} pd={2*pk} ps={3*pk}
XKP3 VDDL ctlp3 VDDL VDDL sky130_fd_pr__pfet_01v8 W={8*wk} L={lk} nf=8 ad={4*ak} as={5*ak} pd={4*pk} ps={5*pk}
XJP3 VSS ctlp3 VSS VSS sky130_fd_pr__nfet_01v8 W={8*wk} L={lk} nf=8 ad={4*ak} as={5*ak} pd={4*pk} ps={5*pk}
XKP4 VDDL ctlp4 VDDL VDDL sky130_fd_pr__pfet_01v8 W={16*wk} L={lk} nf=16 ad={8*ak} as={9*ak} pd={8*pk} ps={9*pk}
XJP4 VSS ctlp4 VSS VSS sky130_fd_pr__nfet_01v8 W={16*wk} L={lk} nf=16 ad={8*ak} as={9*ak} pd={8*pk} ps={9*pk}
XKP5 VDDL ctlp5 VDDL VDDL sky130_fd_pr__pfet_01v8 W={32*wk} L={lk} nf=32 ad={16*ak} as={17*ak} pd={16*pk} ps={17*pk}
XJP5 VSS ctlp5 VSS VSS sky130_fd_pr__nfet_01v8 W={32*wk} L={lk} nf=32 ad={16*ak} as={17*ak} pd={16*pk} ps={17*pk}
XKN0 VDDL ctln0 VDDL VDDL sky130_fd_pr__pfet_01v8 W={wk} L={lk} nf=1 ad={ak} as={ak} pd={pk} ps={pk}
XJN0 VSS ctln0 VSS VSS sky130_fd_pr__nfet_01v8 W={wk} L={lk} nf=1 ad={ak} as={ak} pd={pk} ps={pk}
XKN1 VDDL ctln1 VDDL VDDL sky130_fd_pr__pfet_01v8 W={2*wk} L={lk} nf=2 ad={ak} as={2*ak} pd={pk} ps={2*pk}
XJN1 VSS ctln1 VSS VSS sky130_fd_pr__nfet_01v8 W={2*wk} L={lk} nf=2 ad={ak} as={2*ak} pd={pk} ps={2*pk}
XKN2 VDDL ctln2 VDDL VDDL sky130_fd_pr__pfet_01v8 W={4*wk} L={lk} nf=4 ad={2*ak} as={3*ak} pd={2*pk} ps={3*pk}
XJN2 VSS ctln2 VSS VSS sky130_fd_pr__nfet_01v8 W={4*wk} L={lk} nf=4 ad={2*ak} as={3*ak} pd={2*pk} ps={3*pk}
XKN3 VDDL ctln3 VDDL VDDL sky130_fd_pr__pfet_01v8 W={8*wk} L={lk} nf=8 ad={4*ak} as={5*ak} pd={4*pk} ps={5*pk}
XJN3 VSS ctln3 VSS VSS sky130_fd_pr__nfet_01v8 W={8*wk} L={lk} nf=8 ad={4*ak} as={5*ak} pd={4*pk} ps={5*pk}
XKN4 VDDL ctln4 VDDL VDDL sky130_fd_pr__pfet_01v8 W={16*wk} L={lk} nf=16 ad={8*ak} as={9*ak} pd={8*pk} ps={9*pk}
XJN4 VSS ctln4 VSS VSS sky130_fd_pr__nfet_01v8 W={16*wk} L={lk} nf=16 ad={8*ak} as={9*ak} pd={8*pk} ps={9*pk}
XKN5 VDDL ctln5 VDDL VDDL sky130_fd_pr__pfet_01v8 W={32*wk} L={lk} nf=32 ad={16*ak} as={17*ak} pd={16*pk} ps={17*pk}
XJN5 VSS ctln5 VSS VSS sky130_fd_pr__nfet_01v8 W={32*wk} L={lk} nf=32 ad={16*ak} as={17*ak} pd={16*pk} ps={17*pk}

* estimated wire load
Cwdp dp VSS 2f
Cwdn dn VSS 2f
Cwop outp VSS 1f
Cwon outn VSS 1f
Cwcmp CMP VSS 2f
Cwqd qdummy VSS 2f

* unit varactor size
.param wu=0.42 lu=0.15 au=0.12 pu=1.42

* line load unit, about 12 fF
.param wk=1 lk=1.5 ak=0.29 pk=2.58

* minimum-size gates
.subckt comparator_nor2 Y A B VDDL VSS
XP1 mid A VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42
XP2 Y B mid VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
* When both inputs rise together, mid is left floating and their overlap charge kicked it
* 0.23 V above VDDL. A gate capacitor on mid holds the kick to a few tens of millivolts.
XCM VSS mid VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 9 fF, inverted while mid is high
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator_nor2

.subckt comparator_inv A Y VDDL VSS
XP Y A VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator_inv

.ends comparator
