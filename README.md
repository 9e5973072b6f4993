# lilheap

lilheap is a self-calibrating 5.00 V bias generator for the capacitive MEMS element of a sensor-interface chip that has only a 1.8 V rail. It is SKY130 analog IP and regulates VOUT at 5.00 V from a 1.62 to 1.98 V supply over -20 to 85 C, after a start-up calibration of its comparator.

A switched Cockcroft-Walton pump of three doubler units charges a 50 pF MIM reservoir. Each unit charges its capacitors from VDD on one phase and is stacked in series on the other, and the top of the stack reaches VOUT through a PMOS switch whose gate is level-shifted from VOUT. A res_xhigh_po divider brings VOUT/4.17 to a StrongARM comparator, which compares it with the 1.2 V reference once a clock cycle. Its decision gates the next pump transfer (pulse skipping). At enable, the pump is held off, both comparator inputs are tied to the reference, and a small SystemVerilog state machine trims the comparator's offset with a binary-weighted capacitive array. It then releases the pump and raises READY once VOUT first reaches the regulation point.

```
 CLKIN ─► clock_in ─► CLK ─┬──────────────► pump_driver ─phases─► pump_core ─► VOUT ─┬─ reservoir 50 pF
                           │                      ▲ GO            (3 × pump_unit      ├─ 1 uA sensor load
                           │                      │                + pump_out)        └─ divider ─► TAP
                           ▼                      │                                                  │
 EN, RST_N ─► clock_in ─► cal_fsm ── PUMP_EN ─► and2b ◄── CMP                                       ▼
                           │   ▲ CMP       TRIM[6:0]     CAL                                   cal_mux
                           │   └──── comparator (StrongARM + trim) ◄── INP/INN ◄────────────────┘  ▲
                           └─► READY                                                         VREF ─┘
 VDD ─► local_rail ─► VDDL (every 1.8 V device)
```

RESULTS_TABLE

## Blocks

| Block | Ports | Contents |
|---|---|---|
| pump_unit | VDD VSS PH S1G SW BASE TOP | C1, C2 (cap_mim_m3_1), native diodes D1 and D2, S1, S2 and its active-load inverter |
| pump_out | TOP VOUT OG OGB VSS | output PMOS, its well switch and the level shifter from VOUT |
| pump_core | VDD VSS PH S1G SW1 SW2 SW3 OG OGB VOUT | three pump_unit and one pump_out |
| pump_driver | VDD VDDL VSS CLK GO PH S1G SW1 SW2 SW3 OG OGB | decision latch, sequencing taps, 5 V output stages |
| local_rail | VDD VDDL VSS | kit resistor and MIM decoupling |
| reservoir | VOUT VSS | 50 pF of stacked MIM |
| divider | VOUT TAP VSS | 25 equal res_xhigh_po segments and a MIM speed-up pair |
| cal_mux | VDDL VSS TAP VREF CAL INP INN | transmission gates |
| comparator | VDDL VSS CLK INP INN TRIM6 ... TRIM0 CMP | StrongARM latch, SR latch, trim array |
| clock_in | VDDL VSS CLKIN CLK | input buffer from VDD levels |
| cal_fsm | clk rst_n en cmp, trim[6:0] cal pump_en ready | rtl/cal_fsm.sv |
| lilheap | VDD VSS CLKIN VREF EN RST_N VOUT READY | the top level, design/lilheap.spice |

Circuits are hand-written SPICE in design/, one block a file. Benches are plain ngspice decks or short Python commands in benches/. The logic runs in ngspice's d_cosim through Verilator, behind sky130_fd_sc_hd buffers at transistor level (benches/cal_fsm_cosim.spice). The design review is in doc/design_review.rst and the failures met on the way are in doc/design_notes.rst.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine, together with ngspice 45, Verilator, Icarus Verilog and the sky130A PDK under PDK_ROOT. signoff runs every bench at the typical, slow and fast corners and holds each figure to its limit in signoff/lilheap.limits.toml. The last line of its report is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending with its reason, which is the state of this first cut.

## Running

Set up and run the whole-circuit bench at the typical corner, which prints its figures:

```
make all && signoff sim signoff/lilheap.toml top --corner tt
```

Run the tests (the measurement tests, the state machine's testbench and `signoff run` on each configuration in signoff/):

```
make test
```
