* lilheap output divider, tap at 6/25 of VOUT

.subckt divider VOUT TAP VSS

* upper leg, 19 units
* Every unit is the same res_xhigh_po strip, w = 0.69 um for matching and
* about 0.96 MOhm at 2 kOhm/sq, so the ratio is set by counting units.
XRU1  VOUT nu1  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU2  nu1  nu2  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU3  nu2  nu3  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU4  nu3  nu4  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU5  nu4  nu5  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU6  nu5  nu6  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU7  nu6  nu7  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU8  nu7  nu8  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU9  nu8  nu9  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU10 nu9  nu10 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU11 nu10 nu11 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU12 nu11 nu12 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU13 nu12 nu13 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU14 nu13 nu14 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU15 nu14 nu15 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU16 nu15 nu16 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU17 nu16 nu17 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU18 nu17 nu18 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU19 nu18 TAP  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304

* lower leg, 6 units
XRL1  TAP  nl1  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRL2  nl1  nl2  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRL3  nl2  nl3  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRL4  nl3  nl4  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRL5  nl4  nl5  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRL6  nl5  VSS  VSS sky130_fd_pr__res_xhigh_po w=0.69 l=304

* speed-up pair
* Both capacitors are built from one 7.2 um x 7.2 um MIM unit (about 108 fF).
* The upper leg has 7 units and a 4 um trim unit, where the string ratio
* would ask for 6, because the resistors' own substrate capacitance draws
* charge from TAP and makes it lag VOUT during a ramp. The lower side has
* 17 units and a 3 um trim unit. Together with the 0.5 pF hold capacitor
* that cal_mux hangs on the tap, the lower side balances that lag against
* the 0.6 pC that the hold capacitor dumps on the tap when CAL falls at a
* cold start. The count was set on the start-up ramp of the whole circuit,
* so that the tap error (VOUT-referred) stays within about 40 mV when VOUT
* first reaches 5 V at tt, ss_cold and ff_hot.
XCU1  VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCU2  VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCU3  VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCU4  VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCU5  VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCU6  VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCU7  VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCU8  VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCL1  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCL2  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCL3  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCL4  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCL5  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCL6  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCL7  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCL8  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCL9  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCL10 TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCL11 TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCL12 TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCL13 TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCL14 TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCL15 TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCL16 TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCL17 TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XCL18 TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* estimated wire load
Cwire_vout VOUT VSS 5f
Cwire_tap  TAP  VSS 3f

.ends divider
