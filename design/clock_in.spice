* Input buffer from VDD levels to the VDDL domain

.subckt clock_in VDDL VSS CLKIN CLK

* The input pad swings to VDD, up to 1.98 V at ff_hot, so the first stage is 5 V devices.
XP1 in1 CLKIN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wider for the weak 5 V PMOS at ss_cold
XN1 in1 CLKIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum 5 V device

* taper to the load
XP2 in2 in1 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; small load on the slow 5 V stage
XN2 in2 in1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XP3 in3 in2 VDDL VDDL sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; taper of 2
XN3 in3 in2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; taper of 2
XP4 CLK in3 VDDL VDDL sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; edges well under 1 ns into about 60 fF at ss_cold
XN4 CLK in3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; half the PMOS width for equal edges


.ends clock_in
