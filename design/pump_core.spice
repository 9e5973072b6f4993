* pump_core: three stacked doublers and the output switch
.subckt pump_core VDD VSS PH S1G SW1 SW2 SW3 OG OGB VOUT

* All three S2 conduct together. With the output switch closed on VOUT, a
* lower unit that conducts first lifts the TOP above it past 5.5 V, and an
* upper one that conducts first drives the C2 bottoms below it under
* ground. Unit 1 S2 sees only VDD of gate drive and turns on at a lower gate
* voltage, so it is the widest and its M6 is eight times stronger. The S2
* widths put unit 1 at about a fifth and units 1 and 2 at about 60% of the
* switch chain, which keeps every TOP and C2 bottom in range while the
* stack discharges. Each sizing is its own leaf cell.
XU1 VDD VSS PH S1G SW1 VDD TOP1 pump_unit1
XU2 VDD VSS PH S1G SW2 TOP1 TOP2 pump_unit2
XU3 VDD VSS PH S1G SW3 TOP2 TOP3 pump_unit3

XOUT TOP3 VOUT OG OGB VSS pump_out

* estimated wire load
CWT1 TOP1 VSS 5f
CWT2 TOP2 VSS 5f
CWT3 TOP3 VSS 5f
.ends pump_core
