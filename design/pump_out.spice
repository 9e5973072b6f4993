* pump_out: output switch, its well switch and the level shifter from VOUT
.subckt pump_out TOP VOUT OG OGB VSS

* output switch, closed while OG is high
* Its gate charge and channel charge come from VOUT on every transfer, so
* it is no wider than the stress on the first transfer after a skip needs.
XMO TOP GATE VOUT WELL sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 nf=2 ad=3 as=6 pd=7 ps=16 ; 6x the W/L of unit 2 S2

* well switch
* The output device well follows the higher of TOP and VOUT, so neither
* junction to the well is forward biased while the channel is off.
XMW1 WELL VOUT TOP WELL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=1 as=1 pd=5 ps=5 ; charges only the well
XMW2 WELL TOP VOUT WELL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=1 as=1 pd=5 ps=5 ; charges only the well

* level shifter from VOUT
* A load sees the full VOUT of gate drive while a pull-down sees only VDD,
* so the loads are long. Weak loads also keep the crowbar charge drawn from
* VOUT small.
XMP1 GATE GATEB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 ; opens the switch from VOUT = 1.4 V at the slow corner
XMP2 GATEB GATE VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 nf=1 ad=0.5 as=0.5 pd=3 ps=3 ; GATEB is light, weakest load
XMN1 GATE OG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=2 as=2 pd=9 ps=9 ; beats MP1 up to 7 V of VOUT, slow enough not to kick GATEB
XMN2 GATEB OGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 nf=1 ad=0.75 as=0.75 pd=4 ps=4 ; beats the weak MP2

* estimated wire load, the well includes its junction to the substrate
CWG GATE VSS 5f
CWGB GATEB VSS 3f
CWW WELL VSS 30f
CWT TOP VSS 5f
.ends pump_out
