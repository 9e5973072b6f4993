* Comparator input mux, transmission gates on VDDL

.subckt cal_mux VDDL VSS TAP VREF CAL INP INN

* CAL inverter
XPI calb CAL VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, CAL changes in the low half
XNI calb CAL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, CAL changes in the low half

* The PMOS carries the signal at ss_cold, where 1.2 V leaves the NMOS almost no gate drive.
* INP from TAP, CAL low
XPT INP CAL TAP VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; PMOS on about 10 kohm at ss_cold
XNT INP calb TAP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, helps only at ff_hot

* INP from VREF, CAL high
XPR INP calb VREF VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same gate as the TAP path
XNR INP CAL VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same gate as the TAP path

* INN from VREF, always on
XPA INN VSS VREF VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the INP series gate
XNA INN VDDL VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches the INP series gate

* An off gate on INN matches the junctions that the idle gate hangs on INP.
XPD INN VDDL VREF VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the idle INP gate
XND INN VSS VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; copy of the idle INP gate

* Latch kickback flows through the source resistance of whichever input is selected. With nothing
* here the trip point moved by about 1.5 mV between CAL high and CAL low, and by over 1 mV at ff_hot
* between the 1k reference and the tap with its 1 pF. These capacitors hold both comparator inputs
* over the decision, so the trip point no longer depends on the source behind the mux.
* Note that INP dumps about 0.6 pC onto the tap when CAL falls, while the tap is still near 0 V.
XCINP INP VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; about 0.5 pF
XCINN INN VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; same as XCINP

* estimated wire load
Cwinp INP VSS 2f
Cwinn INN VSS 2f

.ends cal_mux
