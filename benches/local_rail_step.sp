local_rail clamp: power-up, idle drop, and the clamp loop's response to load and supply steps
.option num_threads=1

* The clamp conducts only near the top of the supply range, so the supply
* is 1.98 V at every corner, ramped in 1 us as in the whole circuit, and
* then stepped by 30 mV.
.param vtop=1.98
VSUPPLY vdd_src 0 PWL(0 0 1u {vtop} 8u {vtop} 8.001u {vtop+0.03} 11u {vtop+0.03} 11.001u {vtop})
RSUPPLY vdd_src vdd 2

* reference present before the supply, behind 1 kohm as at the pin
VREF vref_src 0 1.2
RREF vref_src vref 1k

XRAIL vdd vddl 0 vref local_rail

* Domain load steps: the domain starts drawing as the clock and the pump
* start, and stops again when it is gated. 4 uA at 4 us is a small step
* inside the clamp's range. 24 uA at 12 us is the domain's heaviest draw
* in the whole circuit at a 1.98 V supply (the ramp at ff_hot, with the
* pump transferring every cycle and the logic clocked), and its release at
* 14 us is READY, when the logic's clock is gated and the pump starts to
* skip. The edges are 1 ns, sharper than any average the domain draws.
ILOAD vddl 0 PWL(0 0 4u 0 4.001u 4u 6u 4u 6.001u 0 12u 0 12.001u 24u 14u 24u 14.001u 0)

.control
set num_threads=1
save vdd vddl vref xrail.amp xrail.mirror xrail.sense xrail.tail xrail.t1 vsupply#branch
tran 1n 17u
write local_rail_step.raw

* idle drop after power-up, and the clamp current in it
meas tran vddl_idle avg v(vddl) from=3.5u to=4u
meas tran vdd_idle avg v(vdd) from=3.5u to=4u
meas tran i_idle avg i(vsupply) from=3.5u to=4u
let drop_idle_mv = (vdd_idle - vddl_idle) * 1e3
let idle_ua = -i_idle * 1e6

* start-up: VDDL within 20 mV of its idle level
let settle_level = vddl_idle - 0.02
meas tran t_up when v(vddl)=settle_level rise=1
meas tran vddl_startup_peak max v(vddl) from=0 to=3.5u
let startup_us = t_up * 1e6
let startup_peak_v = vddl_startup_peak

* load release at 6 us: the peak against the settled level, and the dip
* after the peak, which is the second half cycle of any ringing. The peak
* comes within 50 ns at every corner.
meas tran vddl_settled avg v(vddl) from=7.5u to=8u
meas tran vddl_peak max v(vddl) from=6u to=7.5u
meas tran vddl_dip min v(vddl) from=6.1u to=7.5u
let release_overshoot_mv = (vddl_peak - vddl_settled) * 1e3
let release_ring_mv = (vddl_settled - vddl_dip) * 1e3

* load applied at 4 us: the dip and any rebound past the loaded level
meas tran vddl_loaded avg v(vddl) from=5.5u to=6u
meas tran vddl_low min v(vddl) from=4u to=6u
meas tran vddl_rebound max v(vddl) from=4.2u to=6u
let load_undershoot_mv = (vddl_loaded - vddl_low) * 1e3
let load_rebound_mv = (vddl_rebound - vddl_loaded) * 1e3

* supply step of 30 mV at 8 us: how much of it reaches VDDL once settled,
* and the peak on the way
meas tran vddl_step_peak max v(vddl) from=8u to=11u
meas tran vddl_step_settled avg v(vddl) from=10.5u to=11u
let step_overshoot_mv = (vddl_step_peak - vddl_step_settled) * 1e3
let step_through_mv = (vddl_step_settled - vddl_settled) * 1e3

* heavy load and its release: the level under load, the peak after the
* release against the supply, and against the settled level
meas tran vddl_heavy avg v(vddl) from=13.5u to=14u
meas tran vddl_heavy_peak max v(vddl) from=14u to=16u
meas tran vddl_heavy_settled avg v(vddl) from=16.5u to=17u
let heavy_drop_mv = (vdd_idle - vddl_heavy) * 1e3
let heavy_release_overshoot_mv = (vddl_heavy_peak - vddl_heavy_settled) * 1e3
let heavy_release_drop_mv = (vdd_idle - vddl_heavy_peak) * 1e3

print drop_idle_mv idle_ua startup_us startup_peak_v release_overshoot_mv release_ring_mv load_undershoot_mv load_rebound_mv step_overshoot_mv step_through_mv heavy_drop_mv heavy_release_overshoot_mv heavy_release_drop_mv
.endc
.end
