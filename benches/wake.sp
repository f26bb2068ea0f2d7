kauri-slicer wake-up from power-down, d_cosim logic, pattern released with the pin low and high

* steps up to 10 ns in quiet stretches: a quarter fewer time points than
* under the 1 ns cap that the print step sets, with the same bits
.param alpha_pct=4 f_mhz=6 part=1 tmax=10n
.include $ROOT/benches/wake_cases.inc

* 100 aF from every node to ground, far below any wire load: with none a run
* at ff_hot, and with 10 aF a run at ss_hot_low, stopped on the time step.
* vntol at 10 uV (default 1 uV), as in the gate-level run, is still below
* the 1 mV that reltol gives a node near 1 V.
* A charge tolerance of 100 fC (chgtol, default 10 fC) sets the floor under
* the truncation-error test of every capacitor charge, so nodes that hold
* less than 100 fC no longer set the step; the capacitors that hold the
* decision (C1 and C2, 1 pF near 0.5 V) keep reltol's own bound. On this run
* it gave the same wake figures at the four corners in less time (the CPU
* time page). The same setting stopped other whole-receiver runs on the time
* step, so it is set for this deck alone
.options cshunt=1e-16 vntol=1e-5 chgtol=1e-13

.control
* reltol 1e-3 saves half the time. trtol stays at the 1 that ngspice sets for
* a circuit with XSPICE devices: at 7 the steps through a pin edge grew long
* enough to straddle kauri_st's trip, where Newton then failed
option reltol=1e-3

* Newton took more than the default 100 iterations at kauri_st's trip at
* ff_hot, and a failed try is not recovered: every shorter retry starts from
* its last iterate, which by then held NaN (ngspice prints "node ... is nan"
* under set ngdebug). 1000 let the first try converge at every corner with
* the charge tolerance above; 300 did without it.
* Other settings here moved the stop to another trip rather than removing it,
* so a change to them needs a run at every corner
option itl4=1000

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
wrdata wake.dat pd drive pin dclk dout rdy
.endc
.end
