* Local 1.8 V device rail, fed from VDD through poly and clamped against VREF

.subckt local_rail VDD VDDL VSS VREF

* series resistor
* At ss_cold the domain current drops VDDL about 14 mV idle and up to about
* 124 mV while the pump transfers every cycle (pump_open, commit d9c8cb6).
XR VDD VDDL VSS sky130_fd_pr__res_xhigh_po W=1.41 L=4.6 ; about 6.9 kohm; 4.6 kohm kept the pump's sequence margin at ss_cold but cost 4 uW of supply power at tt and raised the 1.8 V stress at 1.98 V and -20 C

* decoupling
XC1 VDDL VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; about 1.8 pF each
XC2 VDDL VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC3 VDDL VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* sense divider
* 6 strips over 11 put SENSE at VREF when VDDL is 17/11 of VREF, 1.855 V.
* The clamp then holds VDDL about 120 mV under a 1.98 V supply at every
* process and temperature, and stays off below a supply of about 1.86 V.
* A string of 10 over 19 (1.832 V) left ngspice's operating point at
* ss_cold with the string's nodes at thousands of volts.
* The drop leaves room for the clock edges that kick the 1.8 V nodes of the
* driver and comparator a few tens of mV past VDDL, and for VDDL rising past
* its level for a few tens of ns as the domain stops drawing.
XSU1 VDDL su1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86 ; about 0.53 Mohm, 0.2 uA in the string at 1.8 V
XSU2 su1 su2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86
XSU3 su2 su3 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86
XSU4 su3 su4 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86
XSU5 su4 su5 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86
XSU6 su5 SENSE VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86
XSL1 SENSE sl1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86
XSL2 sl1 sl2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86
XSL3 sl2 sl3 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86
XSL4 sl3 sl4 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86
XSL5 sl4 sl5 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86
XSL6 sl5 sl6 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86
XSL7 sl6 sl7 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86
XSL8 sl7 sl8 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86
XSL9 sl8 sl9 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86
XSL10 sl9 sl10 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86
XSL11 sl10 VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L=86

* speed-up pair
* MIM capacitors in about the inverse ratio, so SENSE follows a supply ramp
* at once. The string alone lags by about 0.1 us, and the clamp would
* engage only after VDDL had passed its level at power-up. The lower units
* are smaller to leave room for the amplifier's gate and the strips' own
* substrate capacitance, and with that SENSE leads a fast edge by a few
* percent rather than lagging it.
XCU1 VDDL SENSE sky130_fd_pr__cap_mim_m3_1 W=4 L=4 ; about 35 fF each
XCU2 VDDL SENSE sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCU3 VDDL SENSE sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCU4 VDDL SENSE sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCU5 VDDL SENSE sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCU6 VDDL SENSE sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCU7 VDDL SENSE sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCU8 VDDL SENSE sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCU9 VDDL SENSE sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCU10 VDDL SENSE sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCU11 VDDL SENSE sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCL1 SENSE VSS sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 ; about 27 fF each
XCL2 SENSE VSS sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCL3 SENSE VSS sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCL4 SENSE VSS sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCL5 SENSE VSS sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCL6 SENSE VSS sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5

* error amplifier
* VREF sees gates only. The tail takes its gate from VREF too, so the clamp
* is off, and VDDL simply follows VDD, until the reference is up.
* The tail is two long devices in series, since the kit's models found no
* bin for a single gate of 25 um. A fast VREF edge at the start of the
* whole-circuit run threw the bare middle node of a longer stack to several
* volts in the solver through the gate charge, so the middle node carries a
* MIM unit.
XTAIL1 tail VREF t1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 0.7 uA at tt for the two
XTAIL2 t1 VREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTAILC t1 VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 ; about 35 fF
XTAILCS tail VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 ; about 35 fF, holds the tail node as XTAILC holds t1 against a fast VREF edge
XIN_S amp SENSE tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, so gm is low for the tail current and the output slews fast for its bandwidth
XIN_R mirror VREF tail VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same as XIN_S
XLD_R mirror mirror VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; long for output resistance
XLD_S amp mirror VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=2 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; same as XLD_R

* shunt and loop compensation
* The amplifier output is the dominant pole. The VDDL pole (the feed
* resistor and decoupling) sits near 5 MHz, and without XCOMP the loop
* crossed over at 4.6 MHz with 29 degrees of margin at ff_hot_high_rc.
* XCOMP goes to VSS, not VDDL, so a fast rise of VDDL (the supply ramp, or
* the domain going quiet after a transfer) opens the shunt at once, before
* the amplifier has slewed.
XSH VSS amp VDDL VDDL sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; sinks the 17 to 22 uA of a 1.98 V supply idle, with the gate swing to spare at ss_cold
XCOMP amp VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8 ; about 130 fF, which also holds the shunt open through a supply ramp


.ends local_rail
