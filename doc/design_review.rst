Design review
=============

The plan was reviewed before any design work, by reviewers who had only the
requirements and the plan and who worked concrete cases through it by hand.
A second reading of the plan added cases C1 to C3. The first complete
circuit was then read as netlists and waveforms and run again at the
crossings of the supply, temperature and passives ranges, which added R8 to
R15. Each finding below names its failing case, how much it matters, the fix
that the circuit carries, and the bench or run that covers it. R1 to R7 and
C1 to C3 give the figures of the first complete circuit's sign-off run. R8
to R15 give those of the second revision: the sign-off run that .ci/run
makes on a clean clone (schematic, tt, ss_cold and ff_hot) and the crossings
run of make crossings (schematic), as each entry says. Where a run has not
been made yet, the entry says so. R16 to R23 came from reading the third
revision, with the pump core and driver drawn and extracted, at the
sign-off corners and the crossings; their figures are from signoff sim runs
of the fourth revision with the pump core and driver extracted, as each
entry says, and doc/crossings.rst gives its crossings. R18, R21 and R24
came from the same reading and belong to the pump's headroom and layout;
their figures are from signoff sim runs with every block of the pump's
bench drawn and extracted, as each entry says.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The output switch closed after S2 conducted, because pump_out and the
       S2 gates hung on one phase. The stack top then rose to VOUT plus the
       output PMOS's drain-to-well junction (about 5.7 V), above the 5.5 V
       limit of the top D2.
     - blocks stress_5v
     - Separate OG/OGB and SW taps. S1 opens, then the output switch
       closes, then S2 conducts, and the reverse at the end. Output PMOS at
       least four times the W/L of the upper S2 devices.
     - stress_5v row at every corner (top bench), 5.516 V at ss_cold and
       still open; stack_top_peak row (pump_open at ff_hot), 5.421 V, met
   * - R2
     - If the level shifter cannot open the switch before S1 closes, the
       reverse channel takes back each transfer and start-up stalls near
       2.2 V at ss_cold, so READY never rises.
     - blocks function
     - The shifter switches from VOUT = 1.4 V at ss_cold, and S1G's guard
       time is set from its turn-off delay there.
     - function and enable_to_ready rows (top bench, from VOUT = 0); the
       switch first opens reliably at VOUT = 1.34 V at ss_cold, and
       READY comes 37.2 us after EN there
   * - R3
     - The ramp budget left out C1, the loads and READY's trip point, giving
       43 to 57 us against 40 us.
     - blocks enable_to_ready
     - C2 of about 1 pF and C1 of about 3 pF (about 400 kohm, 20 us), ramp
       27 us plus 3.3 us of calibration.
     - enable_to_ready row; ramp_us of the top bench is 32.5 us at ss_cold,
       17.3 us at tt
   * - R4
     - At ff_hot the 1.98 V supply equals the 1.8 V devices' limit, so any
       bump above the rail fails the stress row.
     - blocks stress_1v8
     - Output stages on 5 V devices from VDD. Every 1.8 V device sits on the
       local rail VDDL, at least 50 mV below VDD. Off-chip inputs enter
       through clock_in, whose input stage is 5 V devices.
     - stress_1v8 row at every corner, 2.183 V at ff_hot and still open
       (see the design notes); VDDL sits at least 75 mV below VDD at ff_hot
   * - R5
     - All S2 gates fell together, so the bottom C2 floated under a stack
       held at VOUT and was driven below ground into the substrate.
     - degrades margin
     - The SW taps rise together, and M6 of unit 1 is eight times wider
       with a stronger SW1 stage, so the bottom unit conducts first. A small
       MIM from SW to each C2 bottom cancels the kick of the S2 gate
       overlap.
     - c2_bottom_u1 to _u3 rows (top bench); unit 3 reaches -0.393 V at
       ff_hot during start-up, a listed miss
   * - R6
     - 40 flops clocked at 10 MHz take about 19 uW and would eat the power
       margin, hidden because the logic is outside the transistor run.
     - degrades margin
     - The state machine stops clocking its registers once READY is set,
       and starts again on EN low or reset.
     - flow bench (OpenROAD report_power on the routed cal_fsm, typical
       Liberty, 10 MHz, activities set rather than simulated): 16.7 uW
       with its 27 state registers clocked every cycle, 1.11 uW in
       regulation with the gate closed. The whole-circuit bench does not
       yet carry this current on VDDL (R19)
   * - R7
     - res_xhigh_po at w = 0.35 um gives about 36 mV 3-sigma ratio error at
       VOUT.
     - minor
     - w of at least 0.69 um, 25 equal segments.
     - divider bench (benches/divider.sp, not in the sign-off run) with 30
       fixed-seed mismatch samples at tt, run by hand on the schematic with
       the earlier speed-up pair (19 lower units): 3-sigma ratio error
       13.4 mV at VOUT. It has not been rerun on the present pair.
   * - C1
     - At ff_hot with each C2 at about 3.3 V, staggered bottom-up SW edges
       lift TOP2 towards 8.7 V while S2 of unit 3 is still off. Top-down
       order pulls C2 bottoms below ground instead.
     - blocks stress_5v
     - All three S2 devices conduct together, and their widths are ratioed
       so that unit 1 takes about a fifth and units 1 and 2 about 60% of the
       chain resistance. No TOP then overshoots and the bottom unit leads.
     - stress_5v and c2_bottom rows (top bench); the inner stack nodes are
       not the worst 5 V pairs at any corner
   * - C2
     - With the output PMOS well on VOUT, its drain-to-well junction
       conducts during start-up before the channel does. In silicon that
       junction is the emitter of a vertical PNP into the substrate, which
       the MOS model credits to VOUT.
     - blocks function in silicon
     - The output PMOS well is switched to the higher of TOP and VOUT by a
       cross-coupled 5 V PMOS pair.
     - output_well_forward row (top bench); 0.42 to 0.62 V during start-up,
       a listed miss
   * - C3
     - A pump that settles at only 5.0 V still reads above 5.4 V for about
       36 us when the open-loop bench starts near 7.4 V, so a short run
       passes a pump that misses the row.
     - blocks open_loop_vout
     - pump_open starts at 5.3 V, below the limit, so VOUT must rise past
       5.4 V under load to pass.
     - open_loop_vout row (pump_open at ss_cold), 5.563 V, met
   * - R8
     - pump_open fed VDDL from an ideal source and read 5.563 V at ss_cold,
       while in the whole circuit the 16 kohm rail sagged to 1.30 V and the
       ramp headed for 5.26 V. With the passives low it read 5.11 V.
     - blocks open_loop_vout
     - pump_open runs the pump through local_rail, clock_in and the kit
       and2b gate, from a 50 ohm clock pad, and restarts until VOUT moves
       less than 0.1 mV over 10 cycles. C1 is 3.2 pF and C2 1.6 pF, the
       rail is fed through 8 kohm, and the driver's taps toggle only on a
       transfer.
     - open_loop_vout row (pump_open at ss_cold), 5.824 V settled in the
       sign-off run of the second revision (schematic); 5.501 V at ss,
       1.62 V, -20 C with low passives (crossings run). Drawn and
       extracted, the units and output stage took it to 5.28 V, and OGB
       now falls with OG, which ends a fight in the output stage's level
       shifter: open_loop_vout_drawn (signoff/lilheap_pump.toml, every
       pump cell extracted) reads 5.461 V at ss_cold in a signoff sim run
       of commit 96e2906. The crossings are not run extracted yet.
   * - R9
     - The transfer window and guard taps ended on res_xhigh_po against
       MIM, which moves with the passives corners and has no temperature
       coefficient in ngspice. At ff, 1.62 V, 85 C with low passives the
       tap node ran to -6e5 V and the pump stopped.
     - blocks function
     - The whole sequence is timed by one chain of current-starved
       inverters with MOS loads, started by the decision latch. The driver
       has no poly resistor.
     - function row at the three corners (sign-off run) and at the four
       crossings (crossings run)
   * - R10
     - gear with a 4 ns maximum step held the StrongARM outputs equal for
       whole evaluations at ff_hot, so decisions read as skips.
     - blocks trust in every top figure
     - Two unconnected pulse sources in the whole-circuit bench put
       breakpoints over the first 8.5 ns of every evaluation, which restart
       the solver with short steps.
     - unresolved_decisions row (top bench, decisions that the logic or the
       pump reads, judged 10 ns after the edge), 0 at tt, ss_cold and ff_hot (sign-off run) and at the four crossings (crossings run)
   * - R11
     - At ss_cold with the predrivers on a sagging VDDL, S1 closed 6 to 7 ns
       after CLK rose, into the comparator's evaluation.
     - degrades margin
     - The sequence is timed from the falling CLK edge by gate delays and
       ends at least 13 ns before the rising edge at every corner and
       crossing.
     - sequence_margin row (top bench), 16.3 ns at ss_cold, 30.4 ns at tt, 34.3 ns at ff_hot (sign-off run); driver_sequence bench at
       the crossings
   * - R12
     - C1 (38.6 um), the local rail's 35 um capacitors and the 0.6 to 1.4 um
       kick cancellers could not be drawn by the kit's generator, and
       pump_unit was placed with three sizings.
     - blocks the layout
     - C1 is two and C2 one 28 um MIM unit, the rail has three 30 um units,
       the cancellers are 5 V NMOS gate capacitors, and each unit is its own
       leaf cell (pump_unit1 to pump_unit3).
     - DRC and LVS of the five drawn pump cells in
       signoff/lilheap_pump.toml, clean and matched; a planted slip (unit
       2's S2 drawn at unit 3's width) fails LVS
   * - R13
     - With VREF present before the supply, cal_mux's PMOS gates charged
       the tap from VREF while VDDL was low. In the whole circuit at ff_hot
       READY then rose with VOUT at 3.2 V.
     - blocks enable_to_ready
     - cal_mux clamps the tap to ground until VDDL is valid.
     - The whole-circuit bench keeps VREF at full value from t = 0, so the
       function and enable_to_ready rows cover it; tap_at_power_up row
       (divider_startup), 2.9 to 6.9 mV (sign-off run)
   * - R14
     - The speed-up pair was balanced on the cold start alone. At ff,
       1.98 V, 85 C with high passives the tap read +78 mV (VOUT-referred)
       at VOUT = 4.9 V and READY rose early.
     - blocks enable_to_ready
     - The upper 14 strips sit on an n-well tied to VOUT, so the string's
       own capacitance no longer loads the tap. The pair uses one 16 um MIM
       unit throughout, and the INP hold capacitor goes from INP to TAP, so
       CAL falling dumps no charge.
     - tap_tracking row (divider_track). The INP hold capacitor's plate now
       sits on VSS while CAL is high and moves to TAP with CAL's fall, so
       it no longer adds to the lower side during calibration. The worst
       case, VOUT held near 1.2 V through calibration, went from 39.5 to
       44.4 mV to 9.2 to 9.6 mV at the three corners (signoff sim runs of
       the change), and 9.2 and 9.4 mV at ff_hot_high_rc and
       ss_cold_low_rc.
   * - R15
     - stress_5v 5.516 V at ss_cold on the output switch, stress_1v8
       2.183 V at ff_hot, unit 3's C2 bottom at -0.393 V at ff_hot, and the
       output well junction 0.62 V forward during start-up.
     - blocks stress_5v and stress_1v8
     - The output well is tied to TOP during transfers and clamped by a
       native diode at low voltage. Unit 3's C2 bottom has a native clamp.
       The driver's and comparator's floating nodes carry MOS loads. Each
       trim line has one driver and gate-capacitor loads of about 25
       times its varactor, CMP carries a gate capacitor to each rail, and
       EN and RST_N come through the slow logic_in buffer.
     - Third revision, extracted pump core and driver (sign-off run of
       a533188): stress_5v 5.347 to 5.4999 V (no margin at ss_cold),
       output_well_forward 0.233 to 0.301 V, C2 bottoms -0.183 to
       -0.255 V, all met; stress_1v8 1.775 V at ss_cold and 1.909 V at tt,
       but 2.028 V at ff_hot on the drawn driver's T node at the first CLK
       edge, a listed miss. comparator_trim_step holds the comparator's
       own kick at 1.80 to 1.96 V.
   * - R16
     - The output switch's well floated through the closing edge and was
       kicked 0.50 to 0.51 V above VOUT on every regulation transfer, so
       stress_5v read 5.4999 V at ss_cold with VOUT at 4.991 V, and any
       VOUT higher in its band would have failed it. stack_top_peak
       watched TOP3, which peaks lower.
     - blocks stress_5v
     - A MIM of about 0.4 pF from the well to VOUT holds the well through
       the transfer; the native clamp from TOP to the well is 8 um wide
       (16 um before), and XMW1, the transfer tie, 16 um, so the well
       follows TOP in the first start-up transfers. stack_top_peak reads
       the higher of TOP3 and the well on the first transfer.
     - output_well_kick row (top, every corner, at most 0.2 V): 0.057,
       0.060 and 0.065 V at tt, ss_cold and ff_hot; stress_5v 5.209,
       5.216 and 5.197 V (signoff sim runs, pump core and driver
       extracted: tt and ss_cold on commit 99a828a, whose rail string of
       10 over 19 is off at 1.62 and 1.8 V, ff_hot on commit 54768b9). The
       crossings are in doc/crossings.rst. Open-loop VOUT at ss_cold
       reads 5.432 V, 29 mV under the figure before the well capacitor,
       the wider clamp and the driver's latch loads.
   * - R17
     - Each transfer drew about 0.8 pC back from VOUT, 0.4 pC of it to
       drag TOP3 and unit 3's C2 bottom from about 2 V up to VOUT, and
       the stack paid for it again from VDD; supply_power 57.1 uW at tt.
     - blocks supply_power
     - The breakdown by block and cycle in the design notes (Supply
       power) came first; supply_power is now averaged over whole
       transfer periods. Attempts at the drag, each recorded in the
       design notes (Charge drawn back from VOUT): the well clamp
       narrowed (0.820 to 0.806 pC a transfer), unit 3's clamp capacitor
       halved (C2 bottom -0.331 V at ff_hot_high_rc, not kept), the
       shifter resized (stress 5.376 V, not kept), the GATEB wire moved
       (no gain). Ordering S2 ahead of the switch brings back R1.
     - supply_power row at tt: 60.5 uW (signoff sim of commit 99a828a),
       still open in signoff/pending. The output well capacitor, the
       wider XMW1 and the driver's latch loads of R20 cost about 3.4 uW
       of it.
   * - R18
     - The drawn pump read 5.461 V settled at ss_cold, 61 mV over its row,
       and about 5.1 V was expected at ss, 1.62 V, -20 C with the
       passives low. In pump_open the last pump edge came 8.94 ns before
       the next rising CLK edge, pump_open saved no waveforms, and its
       comparator was an ideal 4 uA sink.
     - blocks open_loop_vout, enable_to_ready
     - C2 is two MIM units in every doubler, which halves the stack's
       output resistance (design notes, Headroom lost to the drawn pump).
       pump_open writes every saved node of its first and last runs. The
       comparator's stand-in draws 1 uA from VDDL: one run at ss_cold with
       the transistor comparator in its place read 5.558 V against 5.555 V
       with the stand-in (4 uA read 55 mV higher, commit a097051, with the
       4.6 kohm rail feed that was not kept; not rerun with the 6.9 kohm feed). Project
       rows pump_sequence_margin (10 ns, both configurations) and
       open_loop_headroom (5.6 V at ss_cold, drawn pump).
     - pump_open in signoff/lilheap_pump.toml at ss_cold, every block of
       the bench extracted: 5.671 V settled (5.653 V at the lowest point
       of the last microsecond) and a sequence margin of 12.07 ns
       (signoff sim of commit d9c8cb6). Whole-circuit and crossing runs
       are in doc/crossings.rst and signoff/pending.
   * - R19
     - The state machine in d_cosim drew nothing from VDDL, although its
       clock runs through calibration and the whole ramp.
     - degrades margin
     - The logic stand-in draws the flow's reported power from VDDL as an
       equivalent capacitance switched once a clock period (515 fF
       clocked, 34.3 fF with the clock gated), gated as the clock gate is.
     - top bench at every corner: ramp 18.8, 22.6 and 15.6 us, enable to
       ready 22.5, 26.6 and 19.3 us, sequence margin 27.9, 6.5 and
       34.2 ns at tt, ss_cold and ff_hot (the runs of R16). The
       sequence margin at ss_cold misses the 10 ns row: VDDL sags to
       1.48 V in the ramp with the logic's 9 uA through the rail. Listed
       in signoff/pending.
   * - R20
     - QB, the decision latch's output, rose about 0.14 V above VDDL on
       rising CLK edges (2.027 V at ff_hot on XT_NA's gate), with the
       drawn CLK wire beside it.
     - blocks stress_1v8
     - MOS loads to each rail on LX and QB (about five times the CLK
       coupling), the latch inverter twice as strong, and loads on T,
       S1N and CLKB; OBP's inverter doubled. VDDL is not lowered for it.
     - stress_1v8 at every corner: 1.847 V at tt and 1.752 V at ss_cold;
       at ff_hot 2.006 V, now on a driver device at 21.5 us when VDDL
       rises at READY (R22), not at the CLK edge. The crossings with VDD
       at 1.98 V are in doc/crossings.rst.
   * - R21
     - layout/pump_driver.tcl packed channel tracks and metal4 spines in a
       loop at run time, a router in all but name. The three unit scripts
       were copies that differed in about 20 lines, and only the
       generator's rings and one narrow substrate strip a unit surrounded
       the pump, with no p+ collector round the output switch's well.
     - blocks the layout rule; degrades margin in silicon
     - The driver script places its devices and draws every wire at fixed
       coordinates, its positions first taken from the earlier script
       (same geometry). One script, layout/pump_unit.tcl, draws the three
       units from a table of their sizes, with a p+ substrate tap on VSS
       along each unit. A p+ ring on VSS runs round the switched well in
       pump_out.
     - DRC and LVS of the eight drawn cells in signoff/lilheap_pump.toml.
       The planted S2 width slip, now an entry of the unit script's table,
       fails LVS of pump_unit2.
   * - R22
     - The three-NMOS bleed held VDDL only 7.2 mV under VDD at ss, 1.98 V,
       -20 C with the passives high, and 2.114 V reached a driver device.
     - blocks stress_1v8
     - local_rail is a shunt clamp against VREF: a sense string of unit
       strips (6 over 11, 1.855 V), an NMOS pair whose long tail takes its
       gate from VREF (VREF sees gates only), and an 8 um PMOS shunt, the
       amplifier's output compensated by 130 fF to VSS. Under the whole
       circuit's heaviest draw at 1.98 V (about 21 uA at ff_hot) VDDL
       falls under the clamp level and the shunt turns off; at READY the
       draw falls and VDDL rises to within 26 mV of VDD before the
       amplifier slews. Three attempts at it are in the design notes
       (Clamp off under the domain's heaviest draw); the one that held
       the release cost 0.13 V of open-loop VOUT at ss_cold.
     - local_rail_step at ss_hv_cold, ff_hot_high_rc and ff_hot: idle
       139, 139 and 129 mV under VDD, a 4 uA release with 1.5 mV of
       ringing, a 24 uA release peaking 4.7, 6.6 and 6.6 mV under VDD
       (listed miss). Whole circuit at ff_hot: stress_1v8 2.006 V,
       listed in signoff/pending.
   * - R23
     - The search ran with the INP hold plate on VSS through an NMOS, and
       the condition matched operation at tt alone; at ss_cold CI's
       sample 9 kept 1.74 mV after trim.
     - blocks offset_trimmed
     - With CAL high, INP and its hold plate reach CALREF, a node of
       their own fed from VREF through about 1 kohm and held by eight MIM
       units as TAP is, through copies of the TAP switches; the INN plate
       reaches VREF through a copy of XPF. The search truncates: the
       residual keeps the untrimmed sign and lies anywhere within one
       step.
     - offset_trimmed row (2 mV): met. offset_trimmed_tight project row
       (1 mV, ten samples at each corner): 0.92 mV at ss_cold, 1.27 mV at
       tt and 1.31 mV at ff_hot (comparator_cal, signoff sim of commit
       00ef7f0), listed in signoff/pending with its three attempts.
   * - R24
     - A whole-circuit run at ss_cold, regulated at 1 uA, settled at
       4.784 V with the load stepped to 5 uA, the pump transferring on
       every cycle.
     - blocks the stretch row model_load_shift; degrades margin
     - The doubled C2 of R18. The open-loop curve at 0, 1.25 and 5 uA at
       each corner comes from make open-loop-curve.
     - make open-loop-curve on commit d9c8cb6 (pump_open in
       signoff/lilheap_pump.toml, every block extracted): 5.083 V settled
       at 5 uA and ss_cold, so the loop has 83 mV to hold 5.0 V there.
       The model's load-shift stretch row is in signoff/pending.
   * - R25
     - The datasheet put READY's high level near VDD, set no power-up
       condition on RST_N or EN, and was silent on restarting with VOUT
       charged.
     - misleads integration
     - Datasheet: READY at VDDL, the power-up hold, restart discharged.
     - Words only; no run.
