kauri-slicer supply current in power-down, pin toggling

.param alpha_pct=4 f_mhz=6
.param tper={1e-6/f_mhz} alpha={alpha_pct/100} tedge=2n t0=200n
.param tstart={t0+12*tper} tstop={t0+24*tper}

.include $ROOT/cells/kauri_rx.sp
.include $ROOT/build/kauri_pg_gates.sp
.include $ROOT/build/kauri_pg_latch.inc
.include $ROOT/benches/pattern.inc

vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vss vss 0 0
vwindow window_start 0 {tstart}
vwindow_end window_stop 0 {tstop}

rpin drive pin 1k
cpin pin 0 1p

* pd held high through a kit inverter
vpdb pdb 0 0
xpd pd pdb vdd_bench vss sg13g2_inv_1

xrx pin pd dout dclk rdy vdd vss kauri_rx_gates
cdout dout 0 20f
cdclk dclk 0 20f
crdy rdy 0 20f

* the receiver's operating point fails at ss_cold with pd high, so the run
* starts with every node at 0 V and lets pd set the state
.tran 1n {tstop} uic

.control
* slice latches, phase outputs, schmitt trigger, edge detector and the two switched rails.
* the flip-flops of the phase generator are judged by the generated probe pg_latch_worst
set nodes = ( xrx.xanalog.xslice_a.xa xrx.xanalog.xslice_a.xb xrx.xanalog.xslice_a.qi xrx.xanalog.xslice_a.qbar
+ xrx.xanalog.xslice_b.xa xrx.xanalog.xslice_b.xb xrx.xanalog.xslice_b.qi xrx.xanalog.xslice_b.qbar
+ xrx.int_a xrx.int_b xrx.smp_a xrx.smp_b xrx.dec_a xrx.dec_b dout rdy
+ xrx.xanalog.xst.pdb xrx.xanalog.xst.x xrx.xanalog.xst.y xrx.xanalog.xst.sa xrx.xanalog.xst.d1
+ xrx.xanalog.xst.d2 xrx.xanalog.xst.d3 xrx.xanalog.xst.d4 xrx.xanalog.xst.yb xrx.xanalog.xst.d4b
+ xrx.xanalog.xst.z xrx.xanalog.xst.vsw xrx.s xrx.ck xrx.vlogic dclk )
save vdd#branch v(vdd) v(window_start) v(window_stop) v(pg_latch_worst)
foreach node $nodes
  save v($node)
end
run

let from = v(window_start)[0]
let to = v(window_stop)[0]
meas tran idd_avg avg i(vdd) from=$&from to=$&to
let idd = -idd_avg * 1e9

* distance from the nearer rail at the end of the window
let supply = v(vdd)[0]
let last = length(time) - 1
let worst = 0
foreach node $nodes
  let level = v($node)[last]
  let distance = abs(level)
  if abs(supply - level) < distance
    let distance = abs(supply - level)
  end
  if distance > worst
    let worst = distance
  end
end
if v(pg_latch_worst)[last] > worst
  let worst = v(pg_latch_worst)[last]
end
let latch_worst_mv = worst * 1000
echo "latch_worst_mv = $&latch_worst_mv"
echo "idd_na = $&idd"
.endc
.end
