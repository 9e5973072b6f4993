* pump_core: three stacked doublers and the output switch
.subckt pump_core VDD VSS PH S1G SW1 SW2 SW3 OG OGB VOUT

* All three S2 conduct together. With the output switch closed on VOUT, a
* lower unit that conducts first lifts the TOP above it past 5.5 V, and an
* upper one that conducts first drives the C2 bottoms below it under
* ground. Unit 1 S2 sees only VDD of gate drive and turns on at a lower gate
* voltage, so it is the widest and its M6 is eight times stronger. The S2
* widths put unit 1 at about a fifth and units 1 and 2 at about 60% of the
* switch chain, which keeps every TOP and C2 bottom in range while the
* stack discharges. XCN widths cancel the S2 overlap kick on each B.
XU1 VDD VSS PH S1G SW1 VDD TOP1 pump_unit ws2=8 nfs2=2 wm6=4 wcn=1.4
XU2 VDD VSS PH S1G SW2 TOP1 TOP2 pump_unit ws2=2 nfs2=1 wm6=0.5 wcn=1.2
XU3 VDD VSS PH S1G SW3 TOP2 TOP3 pump_unit ws2=1.5 nfs2=1 wm6=0.5 wcn=0.6

XOUT TOP3 VOUT OG OGB VSS pump_out

* estimated wire load
CWT1 TOP1 VSS 5f
CWT2 TOP2 VSS 5f
CWT3 TOP3 VSS 5f
.ends pump_core
