* lilheap output divider, tap at 6/25 of VOUT

.subckt divider VOUT TAP VSS

* string
* 25 equal res_xhigh_po strips, w = 0.69 um for matching, about 0.96 Mohm each.
* The strips from VOUT down to nu14 lie on an n-well tied to VOUT, the rest on the substrate.
* The substrate capacitance of the upper strips then feeds the string as the lower ones load it,
* so their sum seen at TAP is near zero at every corner and the tap does not lag a ramp.
XRU1  VOUT nu1  VOUT sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU2  nu1  nu2  VOUT sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU3  nu2  nu3  VOUT sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU4  nu3  nu4  VOUT sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU5  nu4  nu5  VOUT sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU6  nu5  nu6  VOUT sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU7  nu6  nu7  VOUT sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU8  nu7  nu8  VOUT sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU9  nu8  nu9  VOUT sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU10 nu9  nu10 VOUT sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU11 nu10 nu11 VOUT sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU12 nu11 nu12 VOUT sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU13 nu12 nu13 VOUT sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU14 nu13 nu14 VOUT sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU15 nu14 nu15 VSS  sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU16 nu15 nu16 VSS  sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU17 nu16 nu17 VSS  sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU18 nu17 nu18 VSS  sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRU19 nu18 TAP  VSS  sky130_fd_pr__res_xhigh_po w=0.69 l=304

XRL1  TAP  nl1  VSS  sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRL2  nl1  nl2  VSS  sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRL3  nl2  nl3  VSS  sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRL4  nl3  nl4  VSS  sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRL5  nl4  nl5  VSS  sky130_fd_pr__res_xhigh_po w=0.69 l=304
XRL6  nl5  VSS  VSS  sky130_fd_pr__res_xhigh_po w=0.69 l=304

* speed-up pair
* One 16 um x 16 um MIM unit throughout, the same unit as the eight that cal_mux places on
* TAP. The upper side has 6 units and the lower 11, which with the mux units gives the string
* ratio of 6 to 19, so the ratio holds at every cap corner.
XCU1  VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCU2  VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCU3  VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCU4  VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCU5  VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCU6  VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCL1  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCL2  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCL3  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCL4  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCL5  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCL6  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCL7  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCL8  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCL9  TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCL10 TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCL11 TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* estimated wire load
Cwire_vout VOUT VSS 5f
Cwire_tap  TAP  VSS 3f

.ends divider
