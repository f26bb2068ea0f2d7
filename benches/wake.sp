kauri-slicer wake-up from power-down, d_cosim logic, pattern released with the pin low and high

* steps up to 10 ns in quiet stretches: a quarter fewer time points than
* under the 1 ns cap that the print step sets, with the same bits
.param alpha_pct=4 f_mhz=6 part=1 tmax=10n
.include $ROOT/benches/wake_cases.inc

* 100 aF from every node to ground, far below any wire load: with none a run
* at ff_hot, and with 10 aF a run at ss_hot_low, stopped on the time step.
* vntol at 10 uV (default 1 uV), as in the gate-level run, is still below
* the 1 mV that reltol gives a node near 1 V
.options cshunt=1e-16 vntol=1e-5

.control
* reltol 1e-3 saves half the time. trtol stays at the 1 that ngspice sets for
* a circuit with XSPICE devices: at 7 the steps through a pin edge grew long
* enough to straddle kauri_st's trip, where Newton then failed
option reltol=1e-3

* Newton took more than the default 100 iterations at kauri_st's trip at
* ff_hot, and a failed try is not recovered: every shorter retry starts from
* its last iterate, which by then held NaN. 300 let that first try converge.
* Other settings here moved the stop to another trip rather than removing it,
* so a change to them needs a run at every corner
option itl4=300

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
