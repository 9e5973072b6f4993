Crossings
=========

The three sign-off corners are joined by four crossings of the supply,
temperature and passives ranges, which benches/crossings.toml defines and
``make crossings`` runs outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hv_cold
     - ss
     - 1.98
     - -20
     - high
   * - ff_lv_hot
     - ff
     - 1.62
     - 85
     - low
   * - ss_cold_low_rc
     - ss
     - 1.62
     - -20
     - low
   * - ff_hot_high_rc
     - ff
     - 1.98
     - 85
     - high

Second revision
---------------

Figures from one ``make crossings`` run on the second revision (schematic,
the same netlists as the sign-off run of that commit). The whole-circuit
bench, pump_open, pump_startup, driver_sequence and pump_out_edge had
finished when this page was written. divider_track, divider_startup,
divider_ratio, local_rail_drop, clock_in_edge and comparator_decide were
still queued, and their figures are not given here. Before the revision, the first cut failed the whole-circuit
bench at ss_cold_low_rc (VOUT never reached 5.0 V), at ff_lv_hot (the
driver's RC tap ran to -6e5 V) and at ff_hot_high_rc (READY rose with VOUT
under 4.9 V), and pump_open read 5.11 V at ss_cold_low_rc.

Whole circuit (top bench)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hv_cold
     - ff_lv_hot
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - regulates
     - 1
     - 1
     - 1
     - 1
     - 1
   * - VOUT mean (V)
     - 4.90 to 5.10
     - 5.001
     - 5.002
     - 4.996
     - 5.015
   * - ripple (mV)
     - 80
     - 33.6
     - 29.4
     - 27.0
     - 32.8
   * - enable to ready (us)
     - 40
     - 19.3
     - 22.4
     - 27.3
     - 17.4
   * - stress, 5 V MOS (V)
     - 5.5
     - 5.287
     - 5.342
     - 5.368
     - 5.284
   * - stress, 1.8 V MOS (V)
     - 1.98
     - 2.178 (missed)
     - 1.819
     - 1.819
     - 2.233 (missed)
   * - lowest C2 bottom, unit 3 (V)
     - -0.3
     - -0.260
     - -0.155
     - -0.106
     - -0.264
   * - output well forward (V)
     - 0.4
     - 0.298
     - 0.240
     - 0.252
     - 0.282
   * - unresolved decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - sequence margin (ns)
     - 10
     - 32.7
     - 26.9
     - 17.8
     - 33.9

The 1.8 V misses are the comparator's drain node kick that signoff/pending
lists for the sign-off corners too.

Open-loop VOUT (pump_open, 1.25 uA, settled)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hv_cold
     - ff_lv_hot
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - VOUT (V)
     - 5.4
     - 7.138
     - 5.968
     - 5.501
     - 7.576
   * - drift over the last 10 cycles (mV)
     -
     - 0
     - 0.012
     - 0.018
     - 0.031
   * - stack top after a 2 us skip (V)
     - 5.5
     - 5.433
     - 5.383
     - 5.417
     - 5.443

Start-up from 0 V (pump_startup) and the driver's sequence margin
(driver_sequence, closed loop at 5.0 V)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hv_cold
     - ff_lv_hot
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - ramp to 5.0 V (us)
     -
     - 15.2
     - 18.4
     - 23.0
     - 13.5
   * - lowest C2 bottom (V)
     - -0.3
     - -0.257
     - -0.152
     - -0.088
     - -0.262
   * - output well forward (V)
     - 0.4
     - 0.269
     - 0.243
     - 0.234
     - 0.284
   * - sequence margin (ns)
     - 10
     - 33.2
     - 26.7
     - 17.3
     - 34.2

pump_out_edge ran at all four crossings and exited without error; its
figures were not read for this page.

ss_cold_low_rc leaves 0.10 V of open-loop headroom for the extracted pump's
wiring, the least of any corner.

Block benches during the revision
--------------------------------

While the blocks were revised, their own benches were run at every crossing
in working copies of the blocks (schematic). pump_startup, driver_sequence
and pump_open ran with the revised driver, rail and units but the first
cut's output stage; divider_track, divider_startup and divider_ratio with
the revised sense path. Those figures are in the design notes and review
where they bear on a finding, and a later ``make crossings`` run replaces
them.

Third revision, rail and clock input
------------------------------------

local_rail_drop and clock_in_edge ran once at each crossing on commit
7f68485 (schematic; the rail and the clock input are not drawn), through
``make build/crossings/BENCH.CORNER.out``. Both exited without error.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hv_cold
     - ff_lv_hot
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - VDDL below VDD, idle (mV)
     - 24.2
     - 24.1
     - 13.6
     - 93.5
   * - VDDL below VDD, clocked, least and most (mV)
     - 24.0 to 51.1
     - 23.9 to 46.9
     - 13.4 to 35.3
     - 93.4 to 117.3
   * - bleed current (uA)
     - 0.78
     - 1.60
     - 0.03
     - 8.80
   * - CLK rise and fall, 10 to 90% (ns)
     - 0.14, 0.09
     - 0.15, 0.11
     - 0.22, 0.12
     - 0.12, 0.09
   * - CLK delay from the pad, rise and fall (ns)
     - 0.65, 0.92
     - 0.62, 0.87
     - 1.02, 1.33
     - 0.41, 0.61
   * - CLK duty cycle (%)
     - 50.3
     - 50.2
     - 50.3
     - 50.2
   * - CLK high, largest (V)
     - 1.942
     - 1.568
     - 1.582
     - 1.922

At 1.98 V and 85 C the diode bleed holds VDDL 93 mV under VDD. Cold or at
1.62 V the bleed is nearly off and VDDL sits 13 to 24 mV under VDD, which
is harmless because VDD itself is within the 1.98 V stress limit of the
1.8 V devices.
