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

* control line drivers
* The drain nodes swing the full rail at every precharge and kick the lines through the
* varactors, and a select node driving a single gate was pulled 0.1 V below ground as the
* decode switched. Four drivers in parallel on every line hold both to a few tens of
* millivolts, and every line keeps the same source impedance.
XDP0A selp0 ctlp0 VDDL VSS comparator_inv
XDP0B selp0 ctlp0 VDDL VSS comparator_inv
XDP0C selp0 ctlp0 VDDL VSS comparator_inv
XDP0D selp0 ctlp0 VDDL VSS comparator_inv
XDP1A selp1 ctlp1 VDDL VSS comparator_inv
XDP1B selp1 ctlp1 VDDL VSS comparator_inv
XDP1C selp1 ctlp1 VDDL VSS comparator_inv
XDP1D selp1 ctlp1 VDDL VSS comparator_inv
XDP2A selp2 ctlp2 VDDL VSS comparator_inv
XDP2B selp2 ctlp2 VDDL VSS comparator_inv
XDP2C selp2 ctlp2 VDDL VSS comparator_inv
XDP2D selp2 ctlp2 VDDL VSS comparator_inv
XDP3A selp3 ctlp3 VDDL VSS comparator_inv
XDP3B selp3 ctlp3 VDDL VSS comparator_inv
XDP3C selp3 ctlp3 VDDL VSS comparator_inv
XDP3D selp3 ctlp3 VDDL VSS comparator_inv
XDP4A selp4 ctlp4 VDDL VSS comparator_inv
XDP4B selp4 ctlp4 VDDL VSS comparator_inv
XDP4C selp4 ctlp4 VDDL VSS comparator_inv
XDP4D selp4 ctlp4 VDDL VSS comparator_inv
XDP5A selp5 ctlp5 VDDL VSS comparator_inv
XDP5B selp5 ctlp5 VDDL VSS comparator_inv
XDP5C selp5 ctlp5 VDDL VSS comparator_inv
XDP5D selp5 ctlp5 VDDL VSS comparator_inv
XDN0A seln0 ctln0 VDDL VSS comparator_inv
XDN0B seln0 ctln0 VDDL VSS comparator_inv
XDN0C seln0 ctln0 VDDL VSS comparator_inv
XDN0D seln0 ctln0 VDDL VSS comparator_inv
XDN1A seln1 ctln1 VDDL VSS comparator_inv
XDN1B seln1 ctln1 VDDL VSS comparator_inv
XDN1C seln1 ctln1 VDDL VSS comparator_inv
XDN1D seln1 ctln1 VDDL VSS comparator_inv
XDN2A seln2 ctln2 VDDL VSS comparator_inv
XDN2B seln2 ctln2 VDDL VSS comparator_inv
XDN2C seln2 ctln2 VDDL VSS comparator_inv
XDN2D seln2 ctln2 VDDL VSS comparator_inv
XDN3A seln3 ctln3 VDDL VSS comparator_inv
XDN3B seln3 ctln3 VDDL VSS comparator_inv
XDN3C seln3 ctln3 VDDL VSS comparator_inv
XDN3D seln3 ctln3 VDDL VSS comparator_inv
XDN4A seln4 ctln4 VDDL VSS comparator_inv
XDN4B seln4 ctln4 VDDL VSS comparator_inv
XDN4C seln4 ctln4 VDDL VSS comparator_inv
XDN4D seln4 ctln4 VDDL VSS comparator_inv
XDN5A seln5 ctln5 VDDL VSS comparator_inv
XDN5B seln5 ctln5 VDDL VSS comparator_inv
XDN5C seln5 ctln5 VDDL VSS comparator_inv
XDN5D seln5 ctln5 VDDL VSS comparator_inv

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

* estimated wire load
Cwdp dp VSS 2f
Cwdn dn VSS 2f
Cwop outp VSS 1f
Cwon outn VSS 1f
Cwcmp CMP VSS 2f
Cwqd qdummy VSS 2f

* unit varactor size
.param wu=0.42 lu=0.15 au=0.12 pu=1.42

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
