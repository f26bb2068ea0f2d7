kauri-slicer wake-up from power-down, d_cosim logic, complement released with the pin low, at an edge and high

* steps up to 10 ns in quiet stretches: a quarter fewer time points than
* under the 1 ns cap that the print step sets, with the same bits
.param alpha_pct=4 f_mhz=6 part=2 tmax=10n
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

save v(vdd_bench) v(pd) v(drive_c) v(pin) v(dclk) v(dout) v(rdy)
run

* lead of the edge release (the second) over the pin's rise, as in wake_gates.sp
let half = 0.5 * v(vdd_bench)[0]
meas tran released when v(pd)=$&half fall=2
let search = released - 2e-9
meas tran edge when v(pin)=$&half rise=1 td=$&search
let release_lead_ns = (edge - released) * 1e9
echo "release_lead_ns = $&release_lead_ns"

linearize v(pd) v(drive_c) v(pin) v(dclk) v(dout) v(rdy)
set wr_singlescale
set wr_vecnames
let pd = v(pd)
let drive = v(drive_c)
let pin = v(pin)
let dclk = v(dclk)
let dout = v(dout)
let rdy = v(rdy)
wrdata wake.dat pd drive pin dclk dout rdy
.endc
.end
