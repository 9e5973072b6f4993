Design notes
============

Failures met while the circuit was built, each with its cause and the fix
that the circuit or bench now carries. The first cut's notes come first in
each section, then those of the second revision, which made the circuit hold
at the crossings of the supply, temperature and passives ranges.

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

Transfer window on a poly RC
   The window and guard taps ended on res_xhigh_po against MIM, which
   follows the passives corners and has no temperature coefficient in
   ngspice. At ff, 1.62 V, 85 C with low passives the tap node reached
   -6e5 V and the pump stopped. The taps are now one chain of
   current-starved inverters with MOS loads, started by the decision latch,
   so every delay follows the device corners (about 2 to 1 from ss_cold to
   ff_hot).

VDDL sag from the driver
   The RC taps drove long inverters with slow edges. Their crowbar current
   and the predrivers took 1.35 pC a transfer from VDDL at ss_cold, which
   the 16 kohm feed turned into 0.22 V of sag. With sharp taps that toggle
   only on a transfer and an 8 kohm feed, VDDL stays 86 to 119 mV under VDD
   at ss_cold with the pump at full rate.

C2 discharged through the output stage
   At ss_cold each C2 lost about 0.8 V a transfer. The output switch passed
   about 0.7 pC, of which VOUT kept 0.19 pC, and the rest went to the level
   shifter and the switch's own gate. C2 is now 1.6 pF and C1 3.2 pF, and
   the settled open-loop VOUT at ss_cold rose from 5.56 V (ideal rail) to
   5.90 V (real rail).

Settling by restart
   pump_open restarted with the stack nodes at fixed guesses, which pushed
   VOUT up by about 17 mV at each start, so the extrapolation never closed.
   A nearly linear run divided by a tiny curvature and jumped 30 mV. Each
   run now starts from the stack voltages that the last one ended with, and
   extrapolates only when the samples shrink geometrically.

PH sag after S1 closes
   PH drops to about 1.38 V for 8 ns at ss_cold while D2 recharges C2. That
   is load current on the stage, not an edge, and stays above half the
   supply.

Kicks past VDDL in the driver
   The NOR stack middle TM rose 0.21 V above VDDL, and CLKB reached
   2.016 V at ss, 1.98 V, -20 C. Both now carry MOS loads, as do the first
   sequencer stage's limiter nodes.

Unit 1 C2 bottom
   Without a canceller the bottom of unit 1 reached -0.30 V, and a MOS
   canceller alone recovered only 3 mV, because S1's channel charge lands on
   B as S1G falls, before SW rises. A 55 fF MIM from B1 to VSS holds it at
   -0.207 V at ss_cold.

Unit 3 C2 bottom under ground at start-up
   Below about 1.2 V of VOUT the output switch leaks in idle, and D2 holds
   TOP3 about 0.3 V above VOUT against it. When OG closes the switch, and
   again when PH falls and stops D2, TOP3 drops to VOUT before S2 conducts,
   and the floating C2 bottom follows it, to -0.32 V at tt and -0.50 V at
   ff, 1.98 V, 85 C with high RC (pump_startup). The enlarged C2 made this
   worse. A native NMOS with its gate and source on VSS (W = 24 um,
   L = 1.5 um) now clamps B from about 0.2 V under ground, ahead of the S1
   drain junction. L = 1 um leaked four times more from B at TOP2 at ff_hot.
   The clamp's capacitance on B costs 55 to 60 mV of open-loop VOUT at the
   slow corners.

Output well behind VOUT in start-up transfers
   While the switch conducts, TOP and VOUT stay within a threshold of each
   other, so neither device of the well pair conducts and the well fell
   behind VOUT (0.37 V at tt). A series tie to TOP, closed while GATE and
   OGB are both low, now carries it. A tie gated by GATE alone also
   conducted between transfers at low VOUT, where GATE cannot rise, and
   drained the well (0.47 V), and a tie to VOUT gave 0.79 V. A strong tie
   (W = 4 um) dragged the well 0.26 V under VOUT as closing the switch
   pulled the floating TOP up, so the tie is minimum strength.

Output well during the supply ramp
   The diodes lift TOP to about 0.8 V while VOUT is at 0 V and no PMOS
   conducts, which forward-biased the well junction at 0.62 V before the
   pump ran. A native NMOS diode from TOP to the well (W = 16 um) clamps it
   there. Its capacitance on TOP costs about 0.5 us of ramp at ss_cold.

Charge drawn from VOUT
   A well tie with its own level shifter added 0.12 pC a transfer, and at
   ss_cold VOUT then never reached 5 V within 30 us. The shifter's MP2 is
   now of minimum width, which saved about 0.035 pC a transfer. Lifting
   GATE from OGB through a diode opened the switch from 0.36 V of VOUT, but
   slowed the ramp and pulled the unit 3 C2 bottom to -0.51 V at tt, and was
   not kept.

Shifter fight during the OG and OGB overlap
   With the units and output stage drawn, pump_open read 5.28 V at ss_cold
   even with the schematic driver, and supply power at tt rose from 38.9
   to 53.5 uW. OGB fell one starved stage after OG rose, and for that
   overlap MN2 held GATEB low, so MP1 was fully on while MN1 pulled GATE
   down. In pump_out_edge at ss_cold a 4.6 ns overlap drew 1.23 pC from
   VOUT a transfer against 0.52 pC with OGB one gate behind OG. OGB now
   takes TAP1, one gate behind OG, and LATE1 is gone. Falling before OG
   was tried too and raised the output stage's stress to 5.51 V.

Kick cancellers too small to draw
   The MIM kick cancellers of 0.6 to 1.4 um were below the smallest MIM
   that the kit's generator draws (2 um). They are now 5 V NMOS gate
   capacitors.

Output well kicked above VOUT
   In regulation the output switch's well rose with TOP through the well
   pair on every transfer and stood 0.50 to 0.51 V above VOUT, which put
   the stress_5v peak of 5.4999 V at ss_cold on the switch with VOUT at
   4.99 V: any VOUT higher in its band would have failed. A MIM of
   14 um x 14 um (about 0.4 pF) from the well to VOUT now holds the well
   to VOUT through the transfer, and the native clamp from TOP to the well
   is 4 um wide in place of 16 um. The well's peak above VOUT in pump_open
   (signoff sim runs, pump core and driver extracted) went from 0.588,
   0.562 and 0.578 V to 0.068, 0.062 and 0.072 V at tt, ss_cold and
   ff_hot; the output_well_kick row reads it on the whole circuit after
   READY.

Well behind TOP in the first start-up transfers
   With the capacitor to VOUT the well lagged TOP in the first transfers
   of start-up, while VOUT is still low, and the switch's drain junction
   to the well came forward. XMW1, the PMOS that ties the well to TOP
   during a transfer, is 16 um (two fingers) in place of 2 um, so it
   carries the capacitor's charge within the transfer. output_well_forward
   reads 0.094, 0.059 and 0.148 V in pump_open at tt, ss_cold and ff_hot,
   and pump_startup at ff_hot_high_rc leaves TOP3 0.345 V above the well
   and unit 3's C2 bottom at -0.274 V (extracted pump core and driver).
   The wider XMW1 costs 42 mV of open-loop VOUT at ss_cold, which reads
   5.4604 V.

Charge drawn back from VOUT
   Each transfer drew about 0.82 pC back from VOUT at tt in pump_open
   (extracted): the shifter, the switch's gate, the well, and the drag of
   TOP3 and unit 3's C2 bottom from about 2 V up to VOUT while the switch
   closes ahead of S2. Five changes were tried, each in pump_open or
   pump_out_edge at its own corner: the well clamp narrowed from 16 to
   4 um (kept; 0.503 to 0.494 pC on the schematic, 0.820 to 0.806 pC
   extracted at tt); the unit 3 C2 bottom clamp's capacitor halved from
   24 to 12 um (not kept: the C2 bottom fell to -0.331 V at
   ff_hot_high_rc); the shifter's MP2 widened and MP1 lengthened to 2 um
   (not kept: the wider MP2 drew more, and MP1 at 2 um raised the
   switch's stress to 5.376 V); the GATEB wire moved (no gain, reverted);
   and XMW1 narrower again (not kept, see above). Ordering S2 ahead of the
   output switch would let the stack charge TOP3, but it brings back the
   top-D2 stress of R1 and was not tried. supply_power stays open.

Headroom lost to the drawn pump
   The drawn pump read 5.43 V of open-loop VOUT at ss_cold against 5.90 V
   on the schematic. We ran pump_open at ss_cold on commit a59c806 with
   copies of signoff/lilheap.toml that left out some of the layouts. With
   only the driver extracted it read 6.35 V, and with only the core
   extracted 4.57 V. The extracted driver's chain is slower, and its
   transfer window (SW high) grows from about 10 to 20 ns. The extracted
   core's S2 gates are slower too, so the C2 bottoms still trail their
   BASE by 0.1 to 0.4 V when the window ends. The window cannot simply
   grow, because its end sets the sequence margin (10.1 ns in that run).
   So C2 is now two MIM units in every doubler. That halves the stack's
   output resistance, and a transfer moves more charge in the same window.
   On the tree of commit 19c193f the schematic went from 5.90 to 6.22 V
   and the extracted pump from 5.43 to 5.76 V at ss_cold. At ss, 1.62 V,
   -20 C with the passives low it went from 5.07 to 5.46 V, and at 5 uA
   and ss_cold to 5.21 V. Each transfer now carries more charge, so there
   are fewer transfers. Supply power at tt fell from 60.5 to 53.5 uW, and
   ripple at ff_hot rose from 36 to 42 mV. The first transfer after a long
   skip now peaks 5.462 V at ff_hot against 5.416 V before. These are
   signoff sim runs of pump_open and top on that tree, with the rail,
   clock input and reservoir still as schematics.

Well forward in the supply ramp
   With the doubled C2, TOP3 stepped up at 0.97 us in the supply ramp at
   ss_cold while the well lagged behind XCW, and output_well_forward read
   0.408 V (top at ss_cold, tree of commit 19c193f with the doubled C2).
   The well clamp XMWN is 12 um in place of 8 um, and the row reads
   0.391 V at ss_cold on the clean-clone CI run of commit 477b147. Its
   gate and drain on TOP add to the charge each transfer draws from VOUT,
   an estimated 1 uW of supply power at tt, scaled from the 4 to 8 um step.

Comparator and rail
-------------------

Poly divider silent in .noise
   The body of the kit's res_xhigh_po has a voltage-dependent value, which
   ngspice turns into a noiseless behavioural source, so only the strip
   heads made noise and the tap's density at 1 Hz read 0.06 of the string's
   thermal noise. The comparator noise bench puts a plain resistor of the
   strip's value across each strip and takes its conductance out again with
   a noiseless negative VCCS. Every run checks the tap's density against
   4kTR (1.00 to 1.01 at the three corners, schematic, sign-off run of
   704df0c) and reads 1e6 if it is off by more than 10%.

Noise in the calibration decisions
   The offset and calibration benches are transients, in which ngspice's
   devices make no noise. The noise estimate gives about 0.4 to 0.5 mV rms
   at the comparator input for each decision, against a trim step of 0.7
   to 1.1 mV (both from the schematic, sign-off run of 704df0c), so in silicon the majority votes will sometimes settle one
   code off and the trimmed offset will spread by about that much more
   than the benches show. The logic bench checks that one disagreeing
   decision in three leaves the code as it is.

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

Calibration through other switches than operation
   The search ran with the INP hold plate on VSS through an NMOS, against
   TAP through a PMOS in operation, matched at tt alone. At ss_cold one of
   CI's ten samples kept 1.74 mV after trim, and 23 of 30 samples kept
   more than half a step. Three changes, each run with comparator_cal on
   ten fixed-seed samples (signoff sim, schematic):

   1. The plate goes to VREF while CAL is high through copies of its TAP
      switches, each gated by a minimum inverter, VREF held by eight MIM
      units, and the INN plate through a copy of XPF in place of an NMOS
      to VSS. At ss_cold the trimmed offset read 0.29 to 1.62 mV; the
      worst sample landed two codes short (untrimmed -4.08 mV, code 3, at
      about 0.82 mV a code).
   2. With both plates and both inputs on VREF during the search, the two
      inputs' kickback met in one capacitor, which operation, with INP on
      TAP, never sees. The INP side now calibrates from its own node,
      CALREF, fed from VREF through about 1 kohm and held by eight units
      as TAP is. ss_cold 0.10 to 0.92 mV, tt 0.21 to 1.27 mV, ff_hot 0.06
      to 1.31 mV. Adding devices draws the mismatch of each sample anew,
      so the samples of the two runs are not the same dice.
   3. Read at the waveform level, every residual at tt and ff_hot has the
      sign of the untrimmed offset and is under one step (about 1.2 mV at
      tt and 1.4 mV at ff_hot): the search keeps a bit while the
      comparator still reads the untrimmed sign, so it truncates, and the
      residual lies anywhere from zero to a whole step. The conditions
      now agree; the search does not round.

   The project row offset_trimmed_tight (1 mV) therefore stays open. A
   search that rounds needs an element of half a step that pushes against
   the correction while CAL is high, with the sign bit choosing its side,
   in the comparator and the state machine together.

Binary weights compress
   The weight of a trim unit falls as the total switched capacitance grows,
   so the steps at large codes are smaller and a few went backwards while
   sizing. The array is sized from the measured range and step, with the
   minimum 0.42 um x 0.15 um varactor as its unit.

No VDDL drop before the clock starts
   Before the clock runs the domain draws only leakage, so VDDL sat at VDD.
   A bleed of three stacked diode-connected NMOS now draws 4.8 uA at ff_hot
   and almost nothing at ss_cold.

VDDL at VDD where the thresholds are high
   The bleed of three stacked NMOS diodes drew several uA at ff_hot and
   almost nothing at ss. At ss, 1.98 V, -20 C with the passives high VDDL
   sat 7.2 mV under VDD, and the first falling CLK edge put 2.114 V on a
   driver device. local_rail is now a shunt clamp against VREF: a sense
   string of unit strips compares a fraction of VDDL with VREF in an NMOS
   pair whose long tail takes its gate from VREF, and a PMOS shunt sinks
   what the domain does not draw. The level is set by the string's ratio
   and VREF, not by a threshold, and VREF sees gates only. The amplifier's
   output is the dominant pole (130 fF to VSS); the rail's step bench
   (local_rail_step) shows a 4 uA load release ringing by 1.5 mV at
   ss_hv_cold and ff_hot_high_rc.

Clamp off under the domain's heaviest draw
   With the first clamp (level 1.855 V, 3 um shunt) the whole circuit at
   ff_hot drew about 21 uA through the 6.9 kohm feed while the pump
   transferred every cycle and the logic was clocked, so VDDL sat at
   1.834 V, under the clamp level, with the shunt off and the amplifier at
   its rail. At READY the draw fell, and VDDL rose to 1.954 V, 26 mV under
   VDD, before the amplifier slewed down (signoff sim of the whole circuit
   at ff_hot on commit 657ff64). local_rail_step now releases a 24 uA load
   at 14 us, which reproduces it: 1.974 V at ss_hv_cold, ff_hot_high_rc
   and ff_hot. Three changes were run in local_rail_step at those corners
   and pump_open at ss_cold (signoff sim, extracted pump core and driver):

   1. A feed of about 3.3 kohm, the level at 1.832 V (10 strips over 19)
      and an 8 um shunt keep the shunt conducting under 24 uA with the
      resistors high: the release peaked 100 to 109 mV under VDD. But VDDL
      at ss_cold then sat higher, the driver's chain ran faster and its
      transfer window shorter, and open-loop VOUT at ss_cold fell from
      5.432 to 5.299 V, under the 5.4 V row. Not kept.
   2. A diode-connected PMOS on the amplifier's output, to hold the shunt
      at its threshold while it is off, took the amplifier's whole output
      current, and the clamp never closed. Not kept.
   3. Feeds of about 4.6 and 5.5 kohm: the release peaked 74 to 97 mV and
      30 to 86 mV under VDD, and open-loop VOUT at ss_cold read 5.385 V
      with 5.5 kohm. Not kept.

   The feed stayed at about 6.9 kohm and the level at 1.855 V (6 strips
   over 11) until the doubled C2 gave the pump headroom to spare (see
   Sequence margin against headroom, below): with 10 over 19 and the 6.9 kohm feed, ngspice's operating
   point in pump_open at ss_cold put the string's nodes at thousands of
   volts and VDDL at -1.09 V, and the run went on from there. The shunt
   is 8 um wide and the amplifier's tail carries a MIM unit. The 24 uA
   release then peaks 4.7, 6.6 and 6.6 mV under VDD at ss_hv_cold,
   ff_hot_high_rc and ff_hot, a listed miss; the 4 uA step releases with
   9 to 10 mV of overshoot and 1.5 mV of ringing. A clamp that catches the
   heavy release without costing ss_cold needs a driver whose transfer
   window does not shorten with VDDL, which goes with the pump's headroom.
   The idle shunt current at 1.98 V is 18 to 22 uA; at 1.8 V and below the
   clamp is off and costs only its string and amplifier, about 0.9 uA.

Sequence margin against headroom
   With the doubled C2 the drawn pump read 5.741 V at ss_cold, but its last
   pump edge came 9.69 ns before the next rising CLK edge (pump_open in
   signoff/lilheap_pump.toml, commit 31f3745), under the 10 ns of the
   pump_sequence_margin row. The chain runs on VDDL, which sags about
   145 mV under VDD at ss_cold while the pump transfers every cycle. We ran
   pump_open at ss_cold on that commit with the rail as a schematic and
   three feeds. With 6.9 kohm it read 5.744 V and 9.56 ns. With 4.6 kohm it
   read 5.616 V and 13.7 ns, with VDDL 110 mV under VDD at most. With
   3.3 kohm it read 5.529 V and 15.8 ns, but ngspice's operating point put
   VDDL at 21.6 V before the clock started, so that run is not a design
   point.

   The 4.6 kohm feed was then drawn and run whole (commit 56c2c5a, every
   block of the pump extracted). The pump read 13.9 ns, but supply power at
   tt rose from about 54 to 57.99 uW, because the shorter window moves less
   charge a transfer. The 1.8 V stress at ff_hot fell from 2.0025 to
   1.9816 V, but at ss, 1.98 V, -20 C with the passives high it rose from
   2.019 to 2.0315 V (make crossings on commit a097051, top only). The feed
   went back to 6.9 kohm. The comparator's stand-in in pump_open now
   draws 1 uA, as the transistor comparator does (see pump_open's deck),
   which lifts VDDL and shortens the sequence there too.

Operating points off the rails
Operating points off the rails
   Decks that start from an operating point rather than from zero can
   land, after ngspice's gmin stepping, on a solution far outside the
   supplies. With the sense string at 10 strips over 19, pump_open at
   ss_cold started with VDDL at -1.09 V and the string's nodes at
   thousands of volts; with the divider's planted strip slip, model_loop
   at tt started with VDDL at 7.4 V and VREF at 8.7 V and never pumped, so
   the slip gave no figure at all (the clean-clone run of commit 128193a).
   Both runs went on without an error. model_loop now sets VDDL and VREF
   with .nodeset. pump_open, driver_sequence and local_rail_drop printed
   VDDL figures within the rails in the crossings run of commit 54768b9;
   the other decks that start from an operating point were not read for
   it.

Rail amplifier's tail kicked by the VREF edge
   The whole-circuit bench holds VREF at 1.2 V from t = 0 behind 1 kohm, so
   VREF rises in a few ns while VDD is still at 0 V. The gate charge of the
   long tail devices threw the tail node to 2.83 V at 5.6 ns (stress_1v8 at
   tt on commit 657ff64). The tail node now carries a MIM unit, as the
   middle node of the tail already did.

NOR middle nodes kicked by inputs rising together
   The middle node of a NOR's PMOS stack reached 2.13 V at ff_hot when both
   inputs rose. A 9 fF NMOS gate capacitor on every middle node holds it.

Trim lines kicked by the drain precharge
   With one minimum driver a line, the drain node precharge kicked the
   control lines and pulled the select nodes 0.1 V below ground, which put
   2.06 V on a line driver. Every line now has four drivers.

Unloaded dummy inverter
   The dummy output on q had no load, and its Miller kick put 1.98 V on its
   NMOS. It now carries the same 2 fF as CMP.

Trim kick on the drain nodes
   A control line that rises while its drain node is near VDDL takes the
   varactor's channel charge into that node. In the whole circuit the
   search steps TRIM5 down and TRIM4 up about 0.8 ns after CLK falls, and
   dn peaks 0.35 V above VDDL (2.255 V on the input device at ff_hot,
   2.007 V at tt). The four line drivers make the edge too fast for the
   minimum precharge device. Three attempts are recorded. Four drivers a
   line cured the line kick but sharpened this one. A precharge device of
   L = 1 um kept dn under VDDL for edges within 0.8 ns of the clock edge,
   but a later edge then found dn already high and a weaker device to
   absorb the kick (2.39 V at 3 ns, scratch deck at ff_hot). A slower decode
   NOR left the line edge fast, because the four drivers still switch it.
   From the kick charge of about 20 fC and a precharge device of about
   3 kohm, a line edge of 2 ns or more would keep dn within 30 mV of VDDL,
   so the next attempt was a slow line predriver that still holds the line
   against the precharge kick. The fix that holds is a load on each line
   instead: a PMOS gate capacitor to VDDL and an NMOS one to VSS of about 25
   times the varactor, one driver a line, and a PMOS capacitor on each
   select node. The line then moves slowly enough that the precharge device
   absorbs the kick, and comparator_trim_step (TRIM5 moving 0.8 ns and 3 ns
   after CLK falls) reads 27 to 29 mV over VDDL on the drain nodes.
   Long-channel decode input inverters were tried on the way and kicked the
   inverted trim lines to -0.6 V through their gate overlap. Line loads of
   NMOS capacitors alone were tried too and did not hold the kick.

Comparator output edge
   With the trim line loads in place, the unloaded minimum output inverter
   gave CMP a 0.1 ns edge at ff_hot, which kicked the next kit buffer's
   inner node 78 mV over VDDL. A long output inverter made it worse
   (2.13 V), because qb's fast edge then kicked CMP and the dummy output
   through Miller. CMP and the dummy output now carry a W = 1, L = 1 gate
   capacitor to each rail, which costs 0.065 ns of decision delay and about
   0.2 uW. In the whole circuit at ff_hot the comparator's worst 1.8 V pair
   fell from 2.255 V to 1.956 V.

Logic input buffers kicked by EN and RST_N
   EN and RST_N came through clock_in, whose final stage is sized for the
   60 fF of CLK, into a single kit buffer input with no wire. The sharp edge
   kicked the buffer's light inner node to 2.015 V at ff_hot (the kit's
   cell netlist carries no junction areas). They now come through
   logic_in, a 5 V input stage and a long minimum output stage with a MOS
   load, whose edges take 0.4 to 1.1 ns (logic_in_edge, 1.957 V worst
   pair at ff_hot).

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
   0.77 V high with a 12 us time constant. The first cut ramped VREF with
   the supply in the whole-circuit bench. In the whole circuit at ff_hot
   with VREF present from t = 0, READY then rose with VOUT at 3.2 V.
   cal_mux now clamps the tap to ground while VDDL is low, and the
   whole-circuit bench keeps VREF at full value from t = 0.

Tap lag from the string's substrate capacitance
   With every strip on the substrate, their capacitance (about 21 fF a
   strip) drew current from the tap during a ramp. The oversized upper
   capacitor of the first cut balanced that at one ramp rate and one
   passives corner only, and the tap error was +78 mV at VOUT = 4.9 V at
   ff, 1.98 V, 85 C with high passives. The upper 14 strips now lie on an
   n-well tied to VOUT, so their substrate current feeds the string as the
   lower strips load it.

Hold charge dumped on the tap
   The INP hold capacitor to ground sat at VREF during calibration and
   dumped 0.6 pC on the tap when CAL fell. Moving both hold capacitors to
   the source side removed the dump, but the trimmed offset then reached
   4 mV at tt, because the kickback then depended on the mux position. The
   INP capacitor now goes from INP to TAP, so CAL falling only shorts it.

Speed-up ratio drifting with the cap corner
   Trim units of other sizes than the 16 um unit change the share of
   perimeter capacitance between corners. One 16 um unit is used
   throughout.

Tap short after VOUT moves during calibration
   While CAL was high the INP hold capacitor, from INP to TAP, was one more
   unit on the divider's lower side (6 to 20). VOUT moving during
   calibration then reached the tap about 4% short, and the error decayed
   only with the string's time constant (42 to 44 mV with VOUT held near
   1.2 V). Its plate now sits on VSS while CAL is high and on TAP while it
   is low, so when CAL falls both plates land on TAP together. A first cut
   with a W = 4 PMOS and a W = 1 NMOS put 1.3 and 0.6 kohm behind the
   capacitor, the kickback differed between the two positions and the
   trimmed offset reached 5.1 mV. The PMOS is now W = 8 on a VREF well and
   the NMOS W = 0.85, matched at tt. A resistance behind the INP capacitor
   alone gave the untrimmed comparator a systematic offset of several mV,
   so an always-on copy of the NMOS sits behind the INN capacitor.

Tap clamp sizing
   The first power-up clamp, with a weak PMOS pull-up, reached only 0.57 V
   and let the tap rise to 0.26 V. A W = 1 um pull-up, an L = 1 um
   two-threshold pull-down, a keeper and a W = 2 um clamp now hold it, with
   release at a VDDL of about 1.3 V.

Clamp through a cold calibration
   A second clamp held the tap at ground while CAL was high and the tap was
   low. At ff_hot VOUT creeps to about 1.2 V before PUMP_EN, because the
   idle stack charges it through the output switch while the level shifter
   has no supply. The tap then started about 0.5 V (VOUT-referred) low when
   CAL fell, lagged through the ramp, and VOUT overshot to 5.47 V. That
   clamp was taken out again.

Supply power
------------

Where the power goes
   The whole circuit at tt splits its supply charge as below, by block and
   by cycle, in the last 15 us of the run (149 cycles, 32 of them
   transfers). The figures come from make power-breakdown on commit
   e5b0a17, with the pump core and driver extracted and the other blocks
   schematic, and the logic's current drawn as the next note says. A
   skipped cycle takes 0.67 pC from VDD and a transfer 12.3 pC, so the
   transfers carry 83% of the 57.1 uW.

   .. list-table::
      :header-rows: 1

      * - Block
        - Per skipped cycle (pC)
        - Per transfer (pC)
        - Power (uW)
        - Plan (uW)
      * - Pump units, D1 refill from VDD
        - 0.000
        - 5.80
        - 22.4
        - 16 (pump) and 5 (parasitics)
      * - Driver, 5 V stages (PH, S1G, SW1 to SW3, OG, OGB)
        - 0.054
        - 5.21
        - 20.9
        - 3 (with its VDDL stages)
      * - Driver, VDDL stages
        - 0.048
        - 1.14
        - 5.1
        -
      * - Comparator
        - 0.163
        - 0.092
        - 2.7
        - 7
      * - Clock input
        - 0.169
        - 0.159
        - 3.0
        - 4
      * - Logic and its interface buffers
        - 0.078
        - 0.079
        - 1.4
        -
      * - Pulse-skipping gate and CMP buffer
        - 0.013
        - 0.026
        - 0.3
        -
      * - Local rail bleed
        - 0.143
        - -0.171
        - 1.4
        -

   The output stage draws 0.85 pC a transfer back from VOUT (its shifter,
   the switch gate, the well and the drag onto TOP3), of which 0.40 pC
   flows out of its TOP pin into TOP3 and unit 3's C2 bottom while the
   switch closes ahead of S2. The net charge that VOUT keeps is 0.57 pC
   a transfer, so the stack must move 1.42 pC. Every pC drawn back from
   VOUT is moved again by the units and by PH, which is why the units and
   the driver's 5 V stages, the two terms that scale with the stack's
   charge, stand at 43 uW against the plan's 21 uW. The skipped cycles
   cost 11 uW, close to the plan's comparator, clock and latch budget.

Logic supply missing from the whole circuit
   The state machine ran in d_cosim and drew nothing from VDDL, although
   the flow's power report gives 16.7 uW with its registers clocked
   (calibration and the ramp) and 1.11 uW with the clock gate closed. The
   logic stand-in now draws that power from VDDL as an equivalent
   capacitance switched once a clock period (515 fF clocked, 34.3 fF
   gated), averaged over the cycle and gated as the clock gate is, from the
   first clock edge on. That is about 9 uA through the rail while the
   clock runs. Its charge is drawn as a cycle average, so the dip that
   0.9 pC at each clock edge would put on VDDL is not simulated.

Logic and tools
---------------

Balanced latch held by the solver
   gear with a 4 ns maximum step held the StrongARM outputs equal through
   whole evaluations at ff_hot. The whole-circuit bench now has two
   unconnected pulse sources whose breakpoints restart the solver with short
   steps over the first 8.5 ns of every evaluation, and counts the decisions
   still unresolved 10 ns after the edge. Decisions before the sign vote
   are exact ties of equal inputs, which the state machine does not read,
   and are not counted.

One run folder a bench
   signoff sim empties a bench's folder for each run, so two corners of one
   bench run side by side only with --out, and a stress scan reads the
   record straight after its run.

1.8 V devices past the local rail
   The whole-circuit run puts 2.07 V on 1.8 V devices at tt and 2.18 V at
   ff_hot. The cause is Miller feedthrough onto lightly loaded nodes: the
   middle nodes of series PMOS stacks (the NOR latch and trim select gates in
   the comparator, the driver's AND gates) are kicked up to 0.28 V above
   VDDL, and weakly driven delay-chain nodes in the driver (GE1, GE2, the
   decision latch keeper) 0.3 V below ground. The driver's nodes were
   mended with the timing chain of the second revision and the comparator's
   as the notes under Comparator and rail give. The comparator's drain node
   kick is still open.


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

Whole-circuit run at its time-out
   With every block of the pump's bench extracted, the whole-circuit run
   of 58 us took 59, 73 and 46 minutes at tt, ss_cold and ff_hot on the
   clean-clone CI run of commit 477b147, and on a second clean clone, of
   commit 561c9f0 on a busier host, tt and ss_cold passed the 75-minute
   time-out. The run had room for a READY at the 40 us limit and 15 us of
   regulation after it. It now ends 42 us after EN, which still leaves the
   15 us window behind a READY 27 us after EN (the latest seen is 23.15 us,
   at ss, 1.62 V, -20 C with the passives low). The cut is the last 19.8%
   of the 171,798 time points of the 58 us run at tt (signoff sim on the
   tree of commit 561c9f0, 64 minutes alone, with the pump, driver, rail,
   clock input and reservoir extracted and the other blocks schematic).
   Read from that record cut at 44 us, the figures
   at tt barely move: supply power 55.570 uW, ripple 31.14 mV and VOUT mean
   5.0018 V over the earlier window, and the 5 V stress 5.2126 V against
   5.2132 V, the same transfer peak a few transfers earlier. The extremes of
   start-up are untouched. On the clean-clone CI run of commit 4eafc25 the
   three runs took 43, 46 and 38 minutes at tt, ss_cold and ff_hot, and the
   time-out is now 100 minutes.

   ngspice lowers trtol from 7 to 1 for the whole circuit once XSPICE
   bridges are present, and every block bench runs at 7. The trials below
   ran at tt on the same tree and extraction. Setting xtrtol=7
   halved the time points (9,906 against 18,853 over the first 8 us at tt)
   and the 44 us run at tt took 25.5 minutes, but the output switch's gate
   undershoot at each transfer was then stepped at 0.15 ns instead of
   0.025 ns, and xout.x7's worst pair read 5.1743 V against 5.2126 V. The
   bench keeps trtol at 1. KLU saved 6% over the same 8 us and was not
   taken.

   The kit's res_xhigh_po computes its body resistance from the voltage
   across it, so ngspice evaluates each strip as an expression with its
   derivatives at every iteration. With the bodies made linear in a scratch
   copy of the kit's resistor models, the first 8 us at tt took 250 s of
   CPU against 453 s, at the same number of time points (18,836 against
   18,853). The 44 strips (25 in the divider, 17 in the rail's sense
   string, the calibration source and the rail feed) are about 45% of the
   whole circuit's CPU.

Generator placement in Magic
   magic::gencell places a device's guard-ring centre line, not its well
   edge, at the box corner, so devices placed by their outer edge had
   overlapping rings (li.3, diff/tap.3). The scripts offset each placement
   by the well margin.

Gate contacts at L = 0.15 um with several fingers
   At that length the generator alternates gate contacts top and bottom,
   so the multi-finger logic gates of the driver and the clock input are
   drawn as parallel single-finger devices, which LVS merges.

Stacked MIM footprints in the reservoir
   Both MIM generators put the bottom plate's contact strip on the right.
   Stacked on one footprint, the metal4 strip of the lower cap shorted to
   the metal4 plate of the upper one, so the upper cap is flipped. The strip
   must also stay 1.34 um from capm2 (cap2m.11, 1386 Magic errors on the
   first drawing), so each capm2 sits 0.2 um left of its capm. The sizes
   are those simulated.

Wiring of the drawn driver
   The first drawing ran every driver net on its own full-width metal2
   track with metal4 spines across the cell. The timing chain taps carried
   30 to 36 fF against 2 fF estimated, the sequence ran past the next
   rising CLK edge and the open-loop VOUT read 1.98 V at ss_cold. The chain
   is now folded into two pairs of rows that share a channel, with each
   gate that reads a tap in the column beside it, and its nodes carry 5 to
   9 fF. The contacts and via stacks of six to eight terminals alone give
   about 4 fF, so local routing cannot do much better.

Chain loads sized with their wiring
   Even 5 to 9 fF of wiring is comparable to a MOS load, which at ss_cold
   is depleted over most of its swing and gives about half its gate area's
   capacitance. Each XQ*_C is now sized so that it and its node's drawn
   wiring give the delay of the unloaded schematic at ss_cold, and every
   stage keeps a MOS load so that its delay still follows the corners.
   Retiming against the old estimated wire loads instead cost 4 ns of
   sequence margin in pump_open, because an ideal-supply driver bench
   misses the local rail's sag. Every load change is checked in pump_open
   or driver_sequence.

GATEB wiring in the drawn output stage
   The first drawing of pump_out gave 5.17 V of open-loop VOUT at ss_cold.
   GATEB carried 13 fF of wiring, and since only the minimum MP2 pulls it
   up it rose in 2.4 ns instead of 0.7 ns, so MP1 fought MN1 for about
   0.28 pC more a transfer. A short jumper from the MP2 drain brings GATEB
   to 5.5 fF and VOUT to 5.51 V at ss_cold (branch layout-pump-out, output
   stage alone extracted). Each femtofarad on GATEB costs about 40 mV.

Model
-----

Pump refill between transfers
   The first pump model was one stack capacitor refilled by a fraction of
   its deficit every cycle. With VOUT held at 4.6 to 6.4 V, a transfer in a
   run of transfers lost charge faster with VOUT (0.47 pC/V at tt) than one
   after a long idle (0.38 pC/V), which that model cannot give. A transfer
   three idle cycles after a run carries no more than one inside the run
   (0.49 against 0.50 pC at 5.2 V, tt; these figures are from the model
   bench's held-VOUT runs of the extracted pump and driver in the sign-off
   run of 704df0c), because C1 refills only while PH
   is low, that is during a transfer, so idle cycles have nothing to top C2
   up from. The model now carries the measured run and long-idle charge
   lines and a refill fraction per idle cycle fitted from the short-idle
   transfer, which comes out under 1% at every corner.

Open-loop curve of the drawn pump
   make open-loop-curve runs pump_open free-running with every block of
   its bench extracted. On commit d9c8cb6 it settled at these VOUT (V):

   ========  ======  =======  ======
   Load      tt      ss_cold  ff_hot
   ========  ======  =======  ======
   0         6.330   5.848    6.809
   1.25 uA   6.106   5.671    6.543
   5 uA      5.363   5.083    5.709
   ========  ======  =======  ======

   The drop from 1.25 to 5 uA gives an output resistance of about
   157 kohm at ss_cold and 198 kohm at tt.

Open-loop curve from held-VOUT runs
   A settled pump_open run costs several restarts at each load. The model
   bench holds VOUT at four levels instead and measures the pump's current
   with a transfer every cycle, and the settled VOUT at a load is where
   that current equals the load. At ss_cold and 1.25 uA this gave 5.458 V,
   against 5.461 V settled by pump_open on the same drawn pump (both
   extracted pump and driver, sign-off run of 704df0c).

Logic bench and flow
--------------------

One transfer after PUMP_EN falls
   The pump acts on PUMP_EN and the decision as they stood before the
   falling edge, so the low half in which PUMP_EN falls still carries a
   transfer after a low decision. Measured from that edge, an earlier
   version of the logic bench read a VOUT rise of 24.7 mV of the model
   while parked (a development run whose folder was not kept). It now checks for no rise from
   the next rising edge on.

Clock buffers on the free clock
   The stock clock tree synthesis gave cal_fsm eleven clkbuf_16, five of
   them delay buffers that balanced the free clock (EN synchroniser and
   clock gate) against the gated registers, and two dummy loads. The free
   branch keeps toggling in regulation, so these cost power that the gate
   cannot save. The flow now builds a clkbuf_4 tree on the gated clock
   alone, without delay buffers or dummy loads, and hold repair puts one
   delay gate on the EN path instead. With a tree on the free clock as
   well the gated power was 2.67 uW (a development run of the flow whose
   reports were not kept), and without it 1.11 uW (typical Liberty,
   10 MHz, the flow bench in the sign-off run of 704df0c).
   Note that -delay_buffer_derate 0 did not remove the delay buffers, but
   -no_insertion_delay did.

Rows met by under 2% of their limit
-----------------------------------

Read in the sign-off run of 704df0c (extracted pump core and driver, the
other blocks schematic), at each row's worst corner.

stress_5v, 5.4999 V at ss_cold (limit 5.5 V)
   The whole-circuit raw file puts the worst pair on pump_out's native
   clamp X2 (XMWN, TOP to WELL), whose WELL node reaches 5.4999 V at
   52.158 us with VOUT at 4.991 V. WELL is kicked up to 0.51 V above VOUT
   on regulation transfers, so the pair sits near VOUT plus half a volt.
   The cause is the output PMOS's floating well (review R16); it is not
   fixed in this revision, so the row is met with no margin.

comparator_trim_step, 1.9611 V at ff_hot (limit 1.98 V)
   The stress scan's post log names device xdn5.xp at 201.8 ns. Only the
   scan's worst line was read, not the node waveforms, so the pair and
   its cause are not named here yet. At the crossing ss_hv_cold the same
   bench misses (1.9958 V, on the list of pending items).

stack_top_peak, 5.462 V at ff_hot (limit 5.5 V)
   The higher of TOP3 and the output well on the first transfer after a
   2 us skip (pump_open, signoff sim of commit d9c8cb6, every block
   extracted). Read in pump_open_start.raw of a run on the tree of commit
   19c193f with the doubled C2 (5.4620 V): the peak is on TOP3 at
   2.062 us, within the first 9 ns of the transfer, while the output
   switch carries the stack's charge into VOUT (5.24 to 5.29 V). The well
   peaks lower, at 5.363 V. With the doubled C2 the switch carries more
   current, and TOP3 sits about 0.15 to 0.2 V over VOUT while it does.
   The row is met by 38 mV.

open_loop_headroom, 5.671 V at ss_cold (limit 5.6 V)
   The settled pump_open VOUT at 1.25 uA in signoff/lilheap_pump.toml,
   every block extracted (signoff sim of commit d9c8cb6). Over the last
   microsecond of the run VOUT dips to 5.653 V inside each transfer,
   when the output switch closes ahead of S2 and draws TOP3 up from
   VOUT. That is still 53 mV over the row.
