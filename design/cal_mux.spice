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
XPR INP calb CALREF VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same gate as the TAP path
XNR INP CAL CALREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; same gate as the TAP path

* INN from VREF, always on
XPA INN VSS VREF VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the INP series gate
XNA INN VDDL VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches the INP series gate

* An off gate on INN matches the junctions that the idle gate hangs on INP.
XPD INN VDDL VREF VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the idle INP gate
XND INN VSS VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; copy of the idle INP gate

* hold capacitors
* Latch kickback flows through the source resistance of whichever input is selected, so both
* inputs carry 0.5 pF and the trip point does not depend on the source behind the mux.
XCINP INP plate sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; about 0.5 pF
XCINN INN plate_n sky130_fd_pr__cap_mim_m3_1 W=16 L=16 ; same as XCINP

* INP hold plate, on VREF while CAL is high and on TAP while it is low
* Tied to TAP through calibration, the INP capacitor was one more unit on the divider's lower side,
* and VOUT moving then reached the tap 4% short. The plate now moves with INP, so the capacitor
* holds no charge while CAL is high and none reaches the tap when CAL falls.
* The plate switches sit in the kickback path. The search must see the kickback that operation
* sees, so the VREF side is a copy of the TAP side at the same 1.2 V, with its gate driven by an
* inverter of the same size, and only the source node differs. The PMOS wells are on VREF, which
* takes out their body effect. CALD lags CALB, so when CAL falls the VREF side turns off before
* the TAP side turns on and no current passes from VREF to the tap.
XPI2 cald calb VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, as XPI
XNI2 cald calb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, as XNI
XPF plate cald TAP VREF sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 4 kohm at 1.2 V, small to keep the charge on the plate small
XPFR plate calb CALREF CALREF sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of XPF
XNF plate calb TAP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries a low tap at a cold start
XNFR plate cald CALREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of XNF

* INN hold plate
* A copy of XPF, always on, puts the INP plate's resistance and source behind the INN capacitor
* at every corner. With a 1 kohm NMOS to VSS here, the kickback left the untrimmed comparator
* up to 19 mV high at ss_cold.
XPGN plate_n VSS VREF VREF sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of XPF

* reference hold
* The INN plate always sends its kickback into VREF, and the INP plate does while CAL is high.
* VREF arrives through 1 kohm, and eight units here give it the stiffness that the mux's own eight
* give TAP.
XCR1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCR2 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCR3 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCR4 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCR5 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCR6 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCR7 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCR8 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* calibration source
* While CAL is high the INP side draws from its own node, fed from VREF through about 1 kohm and
* held by eight units, as TAP is held by the eight below. On a node shared with INN, the two
* inputs' kickback met in one capacitor, and the search trimmed a comparator that operation,
* with INP and INN on separate nodes, does not see.
XRCR VREF CALREF VSS sky130_fd_pr__res_xhigh_po W=1.41 L=0.7 ; about 1 kohm, the reference's own source
XCC1 CALREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCC2 CALREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCC3 CALREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCC4 CALREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCC5 CALREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCC6 CALREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCC7 CALREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCC8 CALREF VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* tap load
* Eight units of the divider's lower side sit here, so that the INP plate sees a stiff TAP
* whatever drives it.
XCT1 TAP VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCT2 TAP VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCT3 TAP VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCT4 TAP VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCT5 TAP VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCT6 TAP VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCT7 TAP VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XCT8 TAP VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* tap clamp until VDDL is up
* With VREF present and VDDL still low, the PMOS gates above conduct and charge the tap from
* VREF. HOLD follows VREF while VDDL is low and the clamp holds TAP at ground. The pull-down
* stack releases it near two thresholds of VDDL, when the TAP gate is already off, and the
* inverter then latches HOLD low.
XPH hold VDDL VREF VREF sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds HOLD near VREF against the stack at low VDDL
XNH hold VDDL hmid VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, wins only once XPH is off
XNHD hmid hmid VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; diode raises the release point
XPK holdb hold VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNK holdb hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNL hold holdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; keeper, holds HOLD at 0 V
XNC TAP hold VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; beats the two PMOS paths from VREF, long for low leakage

* estimated wire load
Cwinp INP VSS 2f
Cwinn INN VSS 2f
Cwhold hold VSS 1f
Cwplate plate VSS 2f
Cwplaten plate_n VSS 2f
Cwcald cald VSS 1f

.ends cal_mux
