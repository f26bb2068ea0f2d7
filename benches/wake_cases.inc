* wake-up cases of benches/wake.sp and benches/wake12.sp, which set f_mhz
*
* three runs, one receiver each, selected by part:
*   1  d_cosim logic on the pattern, pd released with the pin low, then high
*   2  d_cosim logic on the complement, released low, at an edge, then high
*   3  gate-level logic on the pattern, released at an edge
* a receiver's supply and logic start at 0 V in every run, so the gate-level
* case comes up from a full power-down

.param tper={1e-6/f_mhz} alpha={alpha_pct/100} tedge=2n t0=100n
.param part=1 hold=3.05u sleep=0.52u

* pd falls through mid-rail at each release. low and high releases come a
* quarter period before and after the pin's fall; the pin crosses mid-rail
* 1.84 ns after the drive starts a 2 ns edge, so an edge release leads it by 0.2 ns
.param first={t0+(floor((0.5u-t0)/tper)+1)*tper}
.param low1={first+0.75*tper}
.param high1={t0+(floor((low1+hold+sleep-t0)/tper)+1.25)*tper}
.param edge2={t0+(floor((low1+hold+sleep-t0)/tper)+1)*tper+1.54n}
.param high2={t0+(floor((edge2+hold+sleep-t0)/tper)+1.25)*tper}
.param edge3={first+1.54n}
.param tstop={part == 1 ? high1+hold : part == 2 ? high2+hold : edge3+hold}

.include $ROOT/cells/kauri_rx.sp
.include $ROOT/cells/kauri_pg_cosim.sp
.include $ROOT/build/kauri_pg_gates.sp
.include $ROOT/benches/pattern_wake.inc

vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vss vss 0 0

* pd through a kit inverter
.if (part == 1)
vpdb pdb 0 pwl(0 0 {low1-50p} 0 {low1+50p} {vdd} {low1+hold-50p} {vdd} {low1+hold+50p} 0
+ {high1-50p} 0 {high1+50p} {vdd})
.elseif (part == 2)
vpdb pdb 0 pwl(0 0 {low1-50p} 0 {low1+50p} {vdd} {low1+hold-50p} {vdd} {low1+hold+50p} 0
+ {edge2-50p} 0 {edge2+50p} {vdd} {edge2+hold-50p} {vdd} {edge2+hold+50p} 0
+ {high2-50p} 0 {high2+50p} {vdd})
.else
vpdb pdb 0 pwl(0 0 {edge3-50p} 0 {edge3+50p} {vdd})
.endif
xpd pd pdb vdd_bench vss sg13g2_inv_4

.if (part == 2)
rpin drive_c pin 1k
.else
rpin drive_p pin 1k
.endif
cpin pin 0 1p

.if (part == 3)
xrx pin pd dout dclk rdy vdd vss kauri_rx_gates
.else
xrx pin pd dout dclk rdy vdd vss kauri_rx
.endif
cdout dout 0 20f
cdclk dclk 0 20f
crdy rdy 0 20f

* the receiver's operating point fails at ss_cold with pd high, so each run
* starts with every node at 0 V and lets pd set the state.
* 100 aF from every node to ground, far below any wire load: with none a run
* at ff_hot, and with 10 aF a d_cosim run at ss_hot_low, stopped on the time
* step. An absolute voltage tolerance of 10 uV (vntol, default 1 uV), still
* below the 100 uV that reltol gives a node near 1 V: with the default the
* gate-level run at ss_hot_low stopped on the time step as bgood rose
.options cshunt=1e-16 vntol=1e-5
.tran 1n {tstop} uic

.control
* the d_cosim runs use a tolerance of 1e-3, which halves their time; the
* gate-level run stopped on the time step with it, so it keeps the
* configuration's. option must follow reset, which reloads the deck's options.
* ngspice cuts trtol from 7 to 1 for a circuit with an XSPICE device. xtrtol
* keeps the default of 7, as the gate-level run has it, and halves the time of
* the d_cosim runs
set xtrtol=7
option reltol=1e-3
save v(pd) v(drive_p) v(pin) v(dclk) v(dout) v(rdy)
run
linearize v(pd) v(drive_p) v(pin) v(dclk) v(dout) v(rdy)
set wr_singlescale
set wr_vecnames
let pd = v(pd)
let drive = v(drive_p)
let pin = v(pin)
let dclk = v(dclk)
let dout = v(dout)
let rdy = v(rdy)
wrdata wake_pattern.dat pd drive pin dclk dout rdy

alterparam part = 2
reset
option reltol=1e-3
save v(pd) v(drive_c) v(pin) v(dclk) v(dout) v(rdy)
run
linearize v(pd) v(drive_c) v(pin) v(dclk) v(dout) v(rdy)
let pd = v(pd)
let drive = v(drive_c)
let pin = v(pin)
let dclk = v(dclk)
let dout = v(dout)
let rdy = v(rdy)
wrdata wake_complement.dat pd drive pin dclk dout rdy

alterparam part = 3
reset
save v(vdd_bench) v(pd) v(drive_p) v(pin) v(dclk) v(dout) v(rdy)
run

* lead of the edge release, before the table is put on a 1 ns grid
let half = 0.5 * v(vdd_bench)[0]
meas tran released when v(pd)=$&half fall=1
meas tran edge when v(pin)=$&half rise=1 td=$&released
let release_lead_ns = (edge - released) * 1e9
echo "release_lead_ns = $&release_lead_ns"

linearize v(pd) v(drive_p) v(pin) v(dclk) v(dout) v(rdy)
let pd = v(pd)
let drive = v(drive_p)
let pin = v(pin)
let dclk = v(dclk)
let dout = v(dout)
let rdy = v(rdy)
wrdata wake_gates.dat pd drive pin dclk dout rdy
.endc
