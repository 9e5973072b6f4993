Design notes
============

Failures met while the first cut was built, each with its cause and the fix
that the circuit or bench now carries.

Pump
----

Transfer window too short
   The first transfer window was about 6 ns and C2 charged to only 2.3 V.
   The window now ends on an RC delay of the transfer phase, and the guards
   were shortened.

Level-shifter fight
   Loads of W/L 4 beat the 6 um pull-downs at ss_cold for 3 ns and cost
   1.25 pC a transfer. The loads are now W = 1 um at L = 1 um and 2 um, with
   pull-downs of 4 um and 1.5 um.

OG and OGB overlap
   At the end of a transfer both shifter inputs were high together and drew
   crowbar current through both loads. The end of a transfer is now
   break-before-make.

GATEB undershoot
   GATEB fell to -0.57 V through the gate-drain capacitance of MP1 while MN2
   was already off, putting 5.52 to 5.56 V across VOUT and GATEB at ff_hot.
   OGB now falls about 0.3 ns after OG rises, and MN1 is slower.

C2 bottoms pulled below ground
   The overlap capacitance of S2 pulled the floating C2 bottoms to -0.42 V.
   A small MIM from SW to each C2 bottom (XCN) cancels the kick.

Top-down conduction
   S2 of units 2 and 3 turns on at a higher gate voltage than S2 of unit 1,
   so the stack conducted from the top down and C2 bottoms reached -0.39 V at
   ff_hot. M6 of unit 1 is eight times wider and its SW1 stage stronger, so
   the bottom unit conducts first.

Output switch kick
   Opening a 32 um output switch kicked the floating TOP3 to 5.55 V at tt.
   The switch is now 12 um.

Sequence too long at ss_cold
   The sequence took 62 ns at ss_cold, past the 50 ns low half. The RC taps
   are shorter, and the second tap rises fast and falls slowly.

Wider diodes gave nothing
   D1 of 120 um and D2 of 30 um did not raise the open-loop VOUT, because the
   native thresholds with body effect limit the stack, not the diode size.

Output well held the transfer peak
   The well switch only charges the output device well, so between transfers
   the well holds the last transfer peak, about 0.25 V above VOUT. With the
   switch gate undershooting by 0.2 V as the switch opens, the output device
   saw 5.59 V from well to gate in the whole-circuit run at tt. A 1 Mohm leak
   from the well to VOUT cured that but let the well fall to VOUT between
   transfers, so the drain-to-well junction conducted at 0.72 V on every
   start-up transfer. The leak was taken out again, since that junction is
   the emitter of a substrate PNP. The stress is still open.

Comparator and rail
-------------------

Trim decode moved the offset with TRIM6
   NAND decoders drove the trim control lines, and the number of PMOS
   pulling up changed with TRIM6. The drain swing bounced the lines by a
   different amount on each side and moved the trip point by 8 mV between
   codes +0 and -0. Every control line is now driven by an inverter (NOR
   select, then inverter).

SR latch hysteresis
   A NAND SR latch hung directly on the StrongARM outputs loaded them
   differently after each decision. That gave several millivolts of
   hysteresis, and at ff_hot the trip point would not bisect. An inverter
   now buffers each output, both are low during precharge, and they feed a
   NOR SR latch.

Kickback through the selected source
   The trip point moved by about 1.5 mV between CAL high and CAL low,
   because the kickback flowed through whichever source the mux selected.
   cal_mux now holds INP and INN with 0.5 pF of MIM each (100 fF was not
   enough). Note that INP then dumps about 0.6 pC onto the tap when CAL
   falls, and that the divider's lower capacitor was reduced to allow for
   the hold capacitor.

Binary weights compress
   The weight of a trim unit falls as the total switched capacitance grows,
   so the steps at large codes are smaller and a few went backwards while
   sizing. The array is sized from the measured range and step, with the
   minimum 0.42 um x 0.15 um varactor as its unit.

No VDDL drop before the clock starts
   Before the clock runs the domain draws only leakage, so VDDL sat at VDD.
   A bleed of three stacked diode-connected NMOS now draws 4.8 uA at ff_hot
   and almost nothing at ss_cold.

Command benches and the ngspice start-up file
   Without the start-up settings that signoff gives its own runs
   (ngbehavior=hsa), ngspice reports fatal BSIM parameters for the
   multi-finger devices. The command benches start ngspice with signoff's
   start-up folder.

Divider and loop
----------------

Divider sag after a step
   With the speed-up pair at the string ratio (6 to 19), the tap sagged to
   78% of a step after about 1 us and took 23 us to settle. The resistors'
   own substrate capacitance (about 21 fF a segment) draws charge from the
   tap. The upper capacitor was raised to 7 units.

Overshoot at READY
   With 7 upper units the tap still lagged VOUT by about 130 mV
   (VOUT-referred) during the start-up ramp, so VOUT passed 5.1 V before the
   comparator saw the threshold, and the whole-circuit run at tt failed its
   regulation band after READY. Part of the lag came from the 0.5 pF hold
   capacitor in cal_mux, which adds to the lower side. Cutting the lower
   side to 14 units turned the error the other way (+250 mV), because at a
   cold start the hold capacitor also dumps 0.6 pC on the tap when CAL
   falls, and that charge leaves through the string with a 12 us time
   constant. The lower side is now 17 units and a 3 um trim unit, with a
   4 um trim unit on the upper side. On the start-up ramp the tap error when
   VOUT first reaches 5 V is then +15 mV at tt, +41 mV at ff_hot and -10 mV
   at ss_cold. These come from scratch runs of the divider and the mux hold
   capacitor alone (schematic), driven with the VOUT ramp recorded in the
   whole-circuit run at tt and stretched for the other corners. The scratch
   deck is not committed.

Tap charged at power-up
   With VREF present at full value while VDD ramped, the input mux passed
   charge onto the tap before its gates were defined, and the tap started
   0.77 V high with a 12 us time constant. The whole-circuit bench now ramps
   VREF with the supply, as an on-chip reference does.

Logic and tools
---------------

1.8 V devices past the local rail
   The whole-circuit run puts 2.07 V on 1.8 V devices at tt and 2.18 V at
   ff_hot. The cause is Miller feedthrough onto lightly loaded nodes: the
   middle nodes of series PMOS stacks (the NOR latch and trim select gates in
   the comparator, the driver's AND gates) are kicked up to 0.28 V above
   VDDL, and weakly driven delay-chain nodes in the driver (GE1, GE2, the
   decision latch keeper) 0.3 V below ground. This is not mended yet and the
   stress_1v8 row stays open.


Unloaded buffer outputs
   The kit buffers in front of the d_cosim bridges drove nothing, and their
   own Miller capacitance kicked their outputs 0.3 V past the rails. Each now
   carries an estimated wire and flop-pin load.

vlnggen output name
   vlnggen names its output ".so" when no argument ends in ".v", and exits
   with status 0 even when Verilator fails. The Makefile renames the library
   and checks that it exists.

Verilator initial state
   Verilator starts every register at 0 and sees no reset edge when RST_N
   starts low, so CAL read 0 for the first 100 ns. CAL is stored inverted.

Icarus and $isunknown
   Icarus 13 returns 1 from $isunknown on a concatenation of known bits. The
   testbench checks with a reduction XOR instead.

Saved record size
   ngspice saves the internal nodes of every BSIM4 device, and the first
   whole-circuit record was 2.1 GB. The bench now saves only the nets that
   its figures and the stress scan read, listed by benches/save_list.py.
