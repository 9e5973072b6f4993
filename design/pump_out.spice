* pump_out: output switch, its well switch and the level shifter from VOUT
.subckt pump_out TOP VOUT OG OGB VSS

* output switch, closed while OG is high
* Its gate charge and channel charge come from VOUT on every transfer, so
* it is no wider than the stress on the first transfer after a skip needs.
XMO TOP GATE VOUT WELL sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 nf=2 ad=3 as=6 pd=7 ps=16 ; 6x the W/L of unit 2 S2

* well switch
* The pair holds the well at the higher of TOP and VOUT once they differ by
* a threshold. Closer than that the well floats on its capacitor to VOUT.
* XMW1 is wide because the well capacitor holds the well to VOUT, and in
* the first transfers, with VOUT under 1 V, only XMW1 lifts the well as TOP
* jumps above it.
XMW1 WELL VOUT TOP WELL sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 nf=2 ad=8 as=4 pd=20 ps=9 ; TOP 0.35 V over the well at ff, 1.98 V, 85 C, high RC, 0.46 V at W = 2
XMW2 WELL TOP VOUT WELL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=1 as=1 pd=5 ps=5 ; charges only the well

* well capacitor
* Closing the switch lifts TOP by about 3 V in a nanosecond while the well
* pair is off, and TOP couples to the well through the drain junctions and
* the clamp. Without this capacitor the well rose 0.5 to 0.75 V above VOUT
* on every transfer. The well is the top plate, so the bottom plate's
* capacitance to the substrate lands on VOUT.
XCW WELL VOUT sky130_fd_pr__cap_mim_m3_1 W=14 L=14 ; 0.4 pF, about ten times the coupling from TOP

* well tie during a transfer
* While the switch conducts, TOP and VOUT are never a threshold apart, so the
* pair is off while VOUT climbs and the drain junction would lead the well.
* The series tie connects the well to TOP only while GATE and OGB are both
* low. OGB opens it between transfers at low VOUT, where GATE cannot rise
* and the tie would drain the held well. Both devices are weak, so the well
* stays near VOUT while closing the switch pulls the floating TOP up to VOUT,
* and XMW3 adds little gate charge.
XMW3 WELL GATE TIE WELL sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; a few uA at 2.5 V of VOUT is enough
XMW4 TIE OGB TOP WELL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* well clamp at low voltage
* No PMOS conducts while TOP is under a threshold, as it is during the
* supply ramp and the first transfers. A native NMOS diode from TOP keeps
* the well within its own threshold of TOP there. It is off, with
* its gate on its source, whenever the well is above TOP.
XMWN TOP TOP WELL VSS sky130_fd_pr__nfet_05v0_nvt W=12 L=0.9 nf=1 ad=3.6 as=3.6 pd=24.6 ps=24.6 ; minimum native L; 12 um keeps the well within 0.4 V of TOP in the supply ramp at ss_cold with the doubled C2 (0.408 V at 8 um, 0.405 V at 4 um with the single C2), its gate and drain on TOP are charged from VOUT

* level shifter from VOUT
* A load sees the full VOUT of gate drive while a pull-down sees only VDD,
* so the loads are long. Weak loads also keep the crowbar charge drawn from
* VOUT small. MN1 fights MP1 until the weak MP2 has raised GATEB, so the
* GATEB wire must be drawn short. Each fF on it cost about 40 mV of
* open-loop VOUT at ss_cold.
XMP1 GATE GATEB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 ; opens the switch from VOUT = 1.4 V at the slow corner
XMP2 GATEB GATE VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; only holds MP1 off, minimum width halves its crowbar against MN2
XMN1 GATE OG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=2 as=2 pd=9 ps=9 ; beats MP1 up to 7 V of VOUT, slow enough not to kick GATEB
XMN2 GATEB OGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 nf=1 ad=0.75 as=0.75 pd=4 ps=4 ; beats the weak MP2

.ends pump_out
