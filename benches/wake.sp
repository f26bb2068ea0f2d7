kauri-slicer wake-up from power-down, pattern and complement

.param alpha_pct=4 f_mhz=6
.param tper={1e-6/f_mhz} alpha={alpha_pct/100} tedge=2n t0=100n

* pd falls through mid-rail at each release; the pin crosses mid-rail 1.84 ns
* after the drive starts a 2 ns edge, so release2 leads the pin edge by 0.2 ns
.param hold={18.1*tper}
.param release1={t0+2.75*tper} assert2={release1+hold}
.param release2={t0+24*tper+1.54n} assert3={release2+hold}
.param release3={t0+45.25*tper} tstop={release3+hold}

.include $ROOT/cells/kauri_rx.sp
.include $ROOT/build/kauri_pg_gates.sp
.include $ROOT/benches/pattern_wake.inc

vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vss vss 0 0

* pd through a kit inverter, shared by both receivers
vpdb pdb 0 pwl(0 0 {release1-50p} 0 {release1+50p} {vdd} {assert2-50p} {vdd} {assert2+50p} 0
+ {release2-50p} 0 {release2+50p} {vdd} {assert3-50p} {vdd} {assert3+50p} 0
+ {release3-50p} 0 {release3+50p} {vdd})
xpd pd pdb vdd_bench vss sg13g2_inv_4

* receiver on the pattern
rpin_p drive_p pin_p 1k
cpin_p pin_p 0 1p
xrx_p pin_p pd dout_p dclk_p rdy_p vdd vss kauri_rx_gates
cdout_p dout_p 0 20f
cdclk_p dclk_p 0 20f
crdy_p rdy_p 0 20f

* receiver on the complement
rpin_c drive_c pin_c 1k
cpin_c pin_c 0 1p
xrx_c pin_c pd dout_c dclk_c rdy_c vdd vss kauri_rx_gates
cdout_c dout_c 0 20f
cdclk_c dclk_c 0 20f
crdy_c rdy_c 0 20f

* the receiver's operating point fails at ss_cold with pd high, so the run
* starts with every node at 0 V and lets pd set the state
* 10 aF from every node to ground, far below any wire load: without it the
* run at ff_hot stopped on the time step at 6.37 us, as a slice latch fired,
* also with 100 Newton iterations a step (see the note on the wake time step)
.options cshunt=1e-17
.tran 1n {tstop} uic

.control
save v(vdd_bench) v(pd) v(drive_p) v(pin_p) v(dclk_p) v(dout_p) v(rdy_p) v(drive_c) v(pin_c) v(dclk_c) v(dout_c) v(rdy_c)
run

* lead of the edge release, before the table is put on a 1 ns grid
let half = 0.5 * v(vdd_bench)[0]
meas tran released when v(pd)=$&half fall=2
meas tran edge when v(pin_p)=$&half rise=1 td=$&released
let release_lead_ns = (edge - released) * 1e9
echo "release_lead_ns = $&release_lead_ns"

linearize v(pd) v(drive_p) v(pin_p) v(dclk_p) v(dout_p) v(rdy_p) v(drive_c) v(pin_c) v(dclk_c) v(dout_c) v(rdy_c)
set wr_singlescale
set wr_vecnames
let pd = v(pd)
let drive = v(drive_p)
let pin = v(pin_p)
let dclk = v(dclk_p)
let dout = v(dout_p)
let rdy = v(rdy_p)
wrdata wake_pattern.dat pd drive pin dclk dout rdy
let drive = v(drive_c)
let pin = v(pin_c)
let dclk = v(dclk_c)
let dout = v(dout_c)
let rdy = v(rdy_c)
wrdata wake_complement.dat pd drive pin dclk dout rdy
.endc
.end
