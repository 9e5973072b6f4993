* Input buffer for the slow logic inputs EN and RST_N, VDD levels to the VDDL domain

.subckt logic_in VDDL VSS PAD OUT

* The input pad swings to VDD, up to 1.98 V at ff_hot, so the first stage is 5 V devices.
XP1 in1 PAD VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in clock_in
XN1 in1 PAD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum 5 V device

* slow output stage
* The logic samples EN and RST_N through its own synchroniser, so their edges
* need no speed. A fast edge into a single kit buffer input kicks the
* buffer's light inner node past VDDL, so the output stage is long.
XP2 OUT in1 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; edges of about 1 ns into a logic input
XN2 OUT in1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; half the PMOS width
XCO VSS OUT VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; MOS load, holds OUT within the rail against the fast in1 edge (1.957 V peak pair at ff_hot)

* estimated wire load
Cwin1 in1 VSS 1f

.ends logic_in
