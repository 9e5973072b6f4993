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

Fourth revision, pump core and driver extracted
-----------------------------------------------

Figures from one ``make crossings`` run on commit 54768b9, with the pump
core (three units and the output stage) and the driver extracted from
their layouts and the other blocks schematic. Every bench ran at every
crossing and every run finished; a run that exits 1 missed a row or, for
pump_startup at ss_cold_low_rc, found that VOUT never reached 5.0 V. The
misses are listed in signoff/pending.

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
     - 5.017
     - 4.997
     - 5.009
     - 5.002
   * - ripple (mV)
     - 80
     - 32.8
     - 27.6
     - 28.8
     - 31.1
   * - enable to ready (us)
     - 40
     - 18.95
     - 27.45
     - 35.35
     - 19.65
   * - stress, 5 V MOS (V)
     - 5.5
     - 5.243
     - 5.256
     - 5.205
     - 5.193
   * - stress, 1.8 V MOS (V)
     - 1.98
     - 2.019 (missed)
     - 1.654
     - 1.758
     - 1.991 (missed)
   * - supply power (uW), judged at tt only
     - 55
     - 66.5
     - 80.2
     - 132.2
     - 68.1
   * - lowest C2 bottom, unit 3 (V)
     - -0.3
     - -0.256
     - -0.168
     - -0.072
     - -0.274
   * - output well forward (V)
     - 0.4
     - 0.378
     - 0.291
     - 0.386
     - 0.304
   * - output well above VOUT after READY (V)
     - 0.2
     - 0.055
     - 0.066
     - 0.074
     - 0.061
   * - unresolved decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - sequence margin (ns)
     - 10
     - 29.6
     - 25.3
     - 11.0
     - 33.4
   * - VDDL closest to VDD (mV), from 1 us on
     - 50 at 1.98 V
     - 31.7
     - 8.0
     - 5.4
     - 42.6

The two 1.8 V misses come when READY rises (21.7 us at ss_hv_cold, on the
pulse-skipping gate, and 22.3 us at ff_hot_high_rc, on a driver device):
the logic's clock is gated and the pump starts to skip, the domain's draw
falls by about 17 uA, and VDDL rises to within 32 and 43 mV of VDD before
the rail's amplifier slews from its rail and opens the shunt (design
notes, Clamp off under the domain's heaviest draw). The clock edges
themselves no longer set the stress. Enable to ready at ss_cold_low_rc
keeps 11.6% of margin.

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
     - 6.536
     - 5.359 (missed)
     - 5.069 (missed)
     - 6.685
   * - stack top or well, first transfer (V)
     - 5.5
     - 5.404
     - 5.339
     - 5.378
     - 5.441
   * - well above VOUT (V)
     -
     - 0.077
     - 0.077
     - 0.076
     - 0.075
   * - sequence margin, every cycle (ns)
     -
     - 30.0
     - 26.0
     - 13.2
     - 33.7

The pump lacks headroom at the low supply with the passives low; this is
the pump's headroom (review R18), which goes with the next revision of the
pump and driver.

Start-up from 0 V (pump_startup), output stage (pump_out_edge) and driver
(driver_sequence)

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hv_cold
     - ff_lv_hot
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - pump_startup: 0 to 5.0 V (us)
     -
     - 17.4
     - 26.0
     - never (missed)
     - 17.3
   * - pump_startup: lowest C2 bottom (V)
     - -0.3
     - -0.269
     - -0.175
     -
     - -0.282
   * - pump_startup: output well forward (V)
     - 0.4
     - 0.286
     - 0.281
     -
     - 0.346
   * - pump_out_edge: stress, 5 V MOS (V)
     - 5.5
     - 5.247
     - 5.237
     - 5.308
     - 5.266
   * - pump_out_edge: well above VOUT (V)
     -
     - 0.077
     - 0.085
     - 0.080
     - 0.082
   * - pump_out_edge: stress, 1.8 V MOS (V)
     - 1.98
     - 1.947
     - 1.575
     - 1.591
     - 1.923
   * - driver_sequence: sequence margin (ns)
     -
     - 30.2
     - 26.6
     - 14.7
     - 33.9
   * - driver_sequence: transfer window (ns)
     -
     - 8.9
     - 10.5
     - 15.6
     - 7.4
   * - driver_sequence: stress, 1.8 V MOS (V)
     - 1.98
     - 1.935
     - 1.644
     - 1.659
     - 1.956

Rail (local_rail_drop, local_rail_step)

local_rail_step runs with VDD at 1.98 V at every crossing, as its comment
says; local_rail_drop at each crossing's own supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hv_cold
     - ff_lv_hot
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - local_rail_drop: idle drop (mV)
     -
     - 125.5
     - 17.6
     - 16.2
     - 126.2
   * - local_rail_drop: highest VDDL (V)
     -
     - 1.859
     - 1.603
     - 1.604
     - 1.859
   * - local_rail_step: idle drop at 1.98 V (mV)
     -
     - 138.6
     - 128.9
     - 128.1
     - 139.5
   * - local_rail_step: start-up peak (V)
     -
     - 1.840
     - 1.914
     - 1.873
     - 1.844
   * - local_rail_step: 4 uA release overshoot (mV)
     -
     - 8.8
     - 9.7
     - 8.9
     - 9.9
   * - local_rail_step: 4 uA release ringing (mV)
     -
     - 1.5
     - 0.1
     - 0.1
     - 1.5
   * - local_rail_step: 24 uA release, peak under VDD (mV)
     -
     - 4.7
     - 6.6
     - 5.4
     - 6.6

Comparator, divider, clock and logic inputs

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hv_cold
     - ff_lv_hot
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - tap_tracking, divider_track (mV)
     - 15
     - 5.36
     - 7.21
     - 6.51
     - 5.30
   * - tap_at_power_up, divider_startup (mV)
     - 15
     - 6.74
     - 14.53
     - 9.06
     - 13.06
   * - divider_ratio, worst of 10 samples (mV)
     - 20
     - 14.98
     - 14.86
     - 15.00
     - 14.80
   * - divider_current (uA)
     - 0.25
     - 0.181
     - 0.245
     - 0.245
     - 0.181
   * - comparator_decide: decisions_ok
     -
     - 0 (listed miss)
     - 1
     - 1
     - 1
   * - trim_step_stress, comparator_trim_step (V)
     - 1.98
     - 1.995 (missed)
     - 1.597
     - 1.654
     - 1.961
   * - clock_in_edge: CLK high peak (V)
     -
     - 1.942
     - 1.568
     - 1.582
     - 1.922
   * - logic_in_edge: stress, 1.8 V MOS (V)
     - 1.98
     - 1.976
     - 1.606
     - 1.631
     - 1.957

comparator_decide and comparator_trim_step at ss_hv_cold are the listed
misses of signoff/pending; the second reads the SR latch's q kicked below
VSS, not the rail.

Fifth revision, doubled C2 with a 4.6 kohm rail feed (not kept)
----------------------------------------------------------------

With C2 of two MIM units in every doubler, the 12 um well clamp and a
rail feed of about 4.6 kohm, every block of the pump's bench drawn and
extracted, ``make crossings`` was started on commit a097051 and stopped
after the first six runs, once the feed had been judged (design notes,
Sequence margin against headroom). The feed went back to about 6.9 kohm.
These figures belong to that trial, not to the final circuit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hv_cold
     - ff_lv_hot
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - top: VOUT mean (V)
     - 4.90 to 5.10
     - 5.014
     - 4.998
     - not run
     - 5.002
   * - top: ripple (mV)
     - 80
     - 33.6
     - 31.5
     - not run
     - 34.0
   * - top: enable to ready (us)
     - 40
     - 19.65
     - 24.45
     - not run
     - 20.15
   * - top: stress, 5 V MOS (V)
     - 5.5
     - 5.241
     - 5.270
     - not run
     - 5.199
   * - top: stress, 1.8 V MOS (V)
     - 1.98
     - 2.0315 (missed)
     - 1.656
     - not run
     - 2.0048 (missed)
   * - top: output well forward (V)
     - 0.4
     - 0.394
     - 0.286
     - not run
     - 0.304
   * - top: sequence margin (ns)
     - 10
     - 30.8
     - 27.0
     - not run
     - 34.4
   * - pump_open: open-loop VOUT at 1.25 uA (V)
     - 5.4
     - 6.701
     - 5.543
     - 5.297 (missed)
     - not run
   * - pump_open: sequence margin (ns)
     - 10
     - 30.3
     - 27.4
     - 16.5
     - not run
   * - pump_open: stack top after a 2 us skip (V)
     - 5.5
     - 5.421
     - 5.372
     - 5.349
     - not run

Every top run also missed supply power, which is judged at tt alone
(80.2, 65.7 and 82.3 uW). The other benches were not run.

Fifth revision, doubled C2, every block of the pump drawn
---------------------------------------------------------

Figures from ``make crossings CROSSING_BENCHES="top pump_open"`` on commit
d9c8cb6: C2 of two MIM units in every doubler, the 12 um well clamp, the
6.9 kohm rail feed, and the pump core, driver, rail, clock input and
reservoir extracted from their layouts. Only the whole circuit and the
open-loop pump ran. Every top run exits 1 because supply power, which is
judged at tt alone, is over 55 uW at every crossing, and two also miss the
1.8 V stress. The block benches were not rerun (signoff/pending).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hv_cold
     - ff_lv_hot
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - top: regulates
     - 1
     - 1
     - 1
     - 1
     - 1
   * - top: VOUT mean (V)
     - 4.90 to 5.10
     - 5.017
     - 4.999
     - 5.009
     - 5.002
   * - top: ripple (mV)
     - 80
     - 35.3
     - 32.1
     - 33.5
     - 34.1
   * - top: enable to ready (us)
     - 40
     - 17.75
     - 22.45
     - 23.15
     - 18.55
   * - top: stress, 5 V MOS (V)
     - 5.5
     - 5.244
     - 5.258
     - 5.215
     - 5.198
   * - top: stress, 1.8 V MOS (V)
     - 1.98
     - 2.0231 (missed)
     - 1.652
     - 1.715
     - 1.9863 (missed)
   * - top: supply power (uW), judged at tt only
     - 55
     - 64.5
     - 62.6
     - 75.3
     - 66.6
   * - top: output well forward (V)
     - 0.4
     - 0.393
     - 0.284
     - 0.385
     - 0.302
   * - top: well above VOUT after READY (V)
     - 0.2
     - 0.060
     - 0.072
     - 0.080
     - 0.067
   * - top: sequence margin (ns)
     - 10
     - 29.4
     - 25.2
     - 10.6
     - 33.4
   * - pump_open: open-loop VOUT at 1.25 uA (V)
     - 5.4
     - 6.711
     - 5.610
     - 5.377 (missed)
     - 6.829
   * - pump_open: sequence margin (ns)
     - 10
     - 30.0
     - 26.5
     - 14.4
     - 33.8
   * - pump_open: stack top after a 2 us skip (V)
     - 5.5
     - 5.421
     - 5.372
     - 5.360
     - 5.473

Enable to ready keeps at least 42% of its margin at every crossing, where
the fourth revision took 35.35 us at ss_cold_low_rc. The open-loop VOUT at
the low supply with the passives low rose from 5.069 to 5.377 V, 23 mV
short of the 5.4 V that review R18 aims at there. The 1.8 V stress at
READY (review R22) reads 2.0231 V at ss_hv_cold and 1.9863 V at
ff_hot_high_rc, against 2.019 and 1.991 V in the fourth revision. The
stack top after a long skip is highest at ff_hot_high_rc, 27 mV under
its limit.
