kauri-slicer supply power at 6 MHz with gate-level logic

.param alpha_pct=4 f_mhz=6
.param tper={1e-6/f_mhz} alpha={alpha_pct/100} tedge=2n t0=200n
.param tstart={t0+12*tper} tstop={t0+28*tper}

.include $ROOT/cells/kauri_rx.sp
.include $ROOT/build/kauri_pg_gates.sp
.include $ROOT/benches/pattern.inc

vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vss vss 0 0
vwindow window_start 0 {tstart}
vwindow_end window_stop 0 {tstop}

rpin drive pin 1k
cpin pin 0 1p

vpdb pdb 0 pwl(0 0 100n 0 102n {vdd})
xpd pd pdb vdd_bench vss sg13g2_inv_1

xrx pin pd dout dclk rdy vdd vss kauri_rx_gates
cdout dout 0 20f
cdclk dclk 0 20f
crdy rdy 0 20f

.options klu
.tran 1n {tstop}

.control
save vdd#branch v(vdd) v(rdy) v(window_start) v(window_stop)
run
let from = v(window_start)[0]
let to = v(window_stop)[0]
let supply = v(vdd)[0]
let half = 0.5 * supply
meas tran idd_avg avg i(vdd) from=$&from to=$&to
meas tran rdy_min min v(rdy) from=$&from to=$&to
let power_uw = -idd_avg * supply * 1e6

* power counts only from a receiver that is up for the whole window
if rdy_min > half
  echo "power_uw = $&power_uw"
else
  echo "power_uw withheld: rdy low in the window"
end
.endc
.end
