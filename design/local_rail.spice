* Local 1.8 V device rail, fed from VDD through poly

.subckt local_rail VDD VDDL VSS

* series resistor
XR VDD VDDL VSS sky130_fd_pr__res_xhigh_po W=1 L=7.5 ; about 16 kohm, sets the drop from the domain current

* decoupling
XC1 VDDL VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35 ; about 2.5 pF each, keeps the edge ripple near 10 mV
XC2 VDDL VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35 ; same as XC1

* The bleed is three stacked NMOS diodes, so it draws little at tt and ss_cold and several uA at
* ff_hot. That holds VDDL below VDD before the clock starts, when the domain draws only leakage.
XB1 VDDL VDDL bleed1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; width sets about 70 mV of idle drop at ff_hot
XB2 bleed1 bleed1 bleed2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; same as XB1
XB3 bleed2 bleed2 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; same as XB1

* estimated wire load
Cwvddl VDDL VSS 5f

.ends local_rail
