pump_out_scan: output stage alone, supply ramp, then VOUT pumped from 0 V to 5.0 V by a stack-like source
.option num_threads=1 method=gear
.include $ROOT/design/pump_out.spice

* timing within each 100 ns period, from the rise of OG
.param period=100n
.param start=2.06u
.param window=20n
.param guard=6n
.param vddl={vdd-0.08}

* stack seen from its top
* Between transfers the top sits on C2 of unit 3, which refills by about
* 15% towards its full charge, or to 0.6 V above VOUT while VOUT is still
* below that, but never under the 1 V that the diodes give it as the supply
* ramps. During a transfer it is the open-circuit stack behind the switch
* chain. In the gaps between S1 and S2 it floats and follows VOUT.
.param vc2={2*vdd-0.9}
.param vstack={7*vdd-1.5}
.param rstack=20k
.param vstop=5.0
.csparam period={period}
.csparam start={start}
.csparam window={window}
.csparam guard={guard}
.csparam vstop={vstop}

* supplies
vdd vdd 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vddl})
vramp ramp 0 pwl(0 0 1u 1)

* transfer edges at VDDL, through a predriver inverter into the 5 V stages
vgsrc gsrc 0 pulse(0 {vddl} {start-0.6n} 0.2n 0.2n {window} {period})
rgsrc gsrc gin 1k
vbsrc bsrc 0 pulse({vddl} 0 {start-0.3n} 0.2n 0.2n {window+1.2n} {period})
rbsrc bsrc bin 1k
xgpn ogp gin 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgpp ogp gin vddl vddl sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbpn obp bin 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbpp obp bin vddl vddl sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xogn og ogp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=1 as=1 pd=5 ps=5
xogp og ogp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=2 as=2 pd=9 ps=9
xobn ogb obp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xobp ogb obp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=1 as=1 pd=5 ps=5
cog og 0 5f
cogb ogb 0 5f

* phase weights of the stack source, 1 while that path holds the top
vs1 s1 0 pulse(1 0 {start-3n} 1n 1n {window+guard+2n} {period})
vs2 s2 0 pulse(0 1 {start+2n} 1n 1n {window-6n} {period})
vrefill refill 0 pulse(1 0.85 {start+window+guard} 1n 60n 0.1n {period})
* no transfer once VOUT has reached vstop
bstack stack 0 v = v(s1)*v(refill)*max(min(v(vout) + 0.6, {vc2}), 1)*v(ramp) + (1 - v(s1) - v(s2))*v(vout)
+ + v(s2)*(v(vout) + ({vstack} - v(vout))*0.5*(1 + tanh(({vstop} - v(vout))/0.01)))
rstack stack top {rstack}
ctop top 0 50f

xdut top vout og ogb vss pump_out
vvss vss 0 0

* 50 pF reservoir and load
xres vout 0 reservoir
iload vout 0 1u

.ic v(vout)=0

.control
set num_threads=1
save all
tran 0.1n 10u 0 0.1n
write pump_out_scan.raw
let index = vector(length(time))
let big = 1e12

* up to the first sample at vstop
let reached = v(vout) ge vstop
let at_stop = vecmin(index + big*(1 - reached))
if at_stop ge length(time)
  echo "error: VOUT never reached the stop level"
  quit 1
end
let inside = index le at_stop
let ramp_us = (time[at_stop] - start)*1e6

* forward voltage of the output device well
let well_forward_max_v = vecmax((v(top) - v(xdut.well))*inside)
let forward = vecmax((v(vout) - v(xdut.well))*inside)
if forward gt well_forward_max_v
  let well_forward_max_v = forward
end

* switch open when S1 closes, gate within 0.3 V of VOUT
* The opening VOUT is taken at the first transfer from which on every one
* opens in time.
let transfers = floor((time[at_stop] - start)/period)
let k = 0
let last_fail = -1
while k lt transfers
  let moment = start + k*period + window + guard
  let sample = vecmin(index + big*(time lt moment))
  if v(vout)[sample] - v(xdut.gate)[sample] gt 0.3
    let last_fail = k
  end
  let k = k + 1
end
let first_good = last_fail + 1
if first_good ge transfers
  echo "error: the output switch never opened in time"
  quit 1
end
let moment = start + first_good*period + window
let sample = vecmin(index + big*(time lt moment))
let switch_open_vout_v = v(vout)[sample]

* opening delay at the first transfer from VOUT = 1.4 V, OG fall to the
* gate within 0.3 V of VOUT
let k = 0
let found = 0
while k lt transfers
  let moment = start + k*period + window
  let sample = vecmin(index + big*(time lt moment))
  if v(vout)[sample] ge 1.4
    let found = 1
    break
  end
  let k = k + 1
end
if found eq 0
  echo "error: VOUT never reached 1.4 V"
  quit 1
end
let fall = time[sample]
let opened = (time gt fall) * ((v(vout) - v(xdut.gate)) lt 0.3)
let open_at = vecmin(index + big*(1 - opened))
if open_at ge length(time)
  echo "error: the output switch never opened from 1.4 V"
  quit 1
end
let open_delay_ns = (time[open_at] - fall)*1e9

echo "scan_ramp_us = $&ramp_us"
echo "well_forward_max_v = $&well_forward_max_v"
echo "switch_open_vout_v = $&switch_open_vout_v"
echo "open_delay_ns = $&open_delay_ns"
shell python3 $ROOT/benches/stress_scan.py run.sp pump_out_scan.raw
.endc
.end
