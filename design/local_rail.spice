* Local 1.8 V device rail, fed from VDD through poly

.subckt local_rail VDD VDDL VSS

* series resistor
* Low enough that the domain current at ss_cold drops VDDL by only tens of
* mV, so the driver and comparator timing do not follow the pump activity.
XR VDD VDDL VSS sky130_fd_pr__res_xhigh_po W=1.41 L=5.3 ; about 8 kohm

* decoupling
XC1 VDDL VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; about 1.8 pF each
XC2 VDDL VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC3 VDDL VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* The bleed is three stacked NMOS diodes, so it draws little at tt and ss_cold and several uA at
* ff_hot. That holds VDDL below VDD before the clock starts, when the domain draws only leakage.
XB1 VDDL VDDL bleed1 VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; width sets about 70 mV of idle drop at ff_hot
XB2 bleed1 bleed1 bleed2 VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; same as XB1
XB3 bleed2 bleed2 VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; same as XB1

* estimated wire load
Cwvddl VDDL VSS 5f

.ends local_rail
