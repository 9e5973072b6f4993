pump_out_edge: output stage alone at VOUT = 5 V, first transfer after a long skip
.option num_threads=1 method=gear
.include $ROOT/design/pump_out.spice

* timing within each 100 ns period, from the rise of OG
.param period=100n
.param start=60n
.param window=20n
.param guard=6n
.param vddl={vdd-0.08}

* stack seen from its top
* Between transfers the top sits on C2 of unit 3, which refills by about
* 15% towards its full charge, or to 0.6 V above VOUT while VOUT is still
* below that. During a transfer it is the open-circuit stack behind the
* switch chain. In the gaps between S1 and S2 it floats and follows VOUT.
.param vc2={2*vdd-0.9}
.param vstack={7*vdd-1.5}
.param rstack=20k
.param vstop=5.05
.csparam period={period}
.csparam start={start}
.csparam window={window}

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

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
* After the first transfer VOUT stays above vstop, so the later periods
* switch OG and OGB with the stack held, and the charge that ends in VSS is
* what the shifter and the well tie draw from VOUT.
bstack stack 0 v = v(s1)*v(refill)*min(v(vout) + 0.6, {vc2}) + (1 - v(s1) - v(s2))*v(vout)
+ + v(s2)*(v(vout) + ({vstack} - v(vout))*0.5*(1 + tanh(({vstop} - v(vout))/0.01)))
rstack stack top {rstack}
ctop top 0 50f

xdut top vout og ogb vss pump_out
vvss vss 0 0

* 50 pF reservoir and load
xres vout 0 reservoir
iload vout 0 1u

* start at 5 V after a long skip, switch open
.ic v(vout)=5.0 v(xdut.well)=5.0 v(xdut.gate)=5.0 v(top)={2*vdd-0.9}

.control
set num_threads=1
save all
tran 0.05n 1u 0 0.05n
write pump_out_edge.raw

* stack top over the first transfer
let first = time lt period
let top_peak_v = vecmax(v(top)*first)

* forward voltage of the output device well over the run
let well_forward_max_v = vecmax(v(top) - v(xdut.well))
let forward = vecmax(v(vout) - v(xdut.well))
if forward gt well_forward_max_v
  let well_forward_max_v = forward
end

* charge that ends in VSS over the last full period
meas tran charge_vss integ i(vvss) from={start + 8*period - 10n} to={start + 9*period - 10n}
let charge_per_transfer_pc = charge_vss*1e12

echo "top_peak_v = $&top_peak_v"
echo "well_forward_max_v = $&well_forward_max_v"
echo "charge_per_transfer_pc = $&charge_per_transfer_pc"
shell python3 $ROOT/benches/stress_scan.py run.sp pump_out_edge.raw
shell python3 $ROOT/benches/well_kick.py pump_out_edge.raw --well xdut.well --vout vout
.endc
.end
