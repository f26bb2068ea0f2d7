kauri-slicer wake-up from a full power-down, gate-level logic, pattern released at an edge

* 1 ns step cap: with 10 ns this run stopped on the time step (typ)
.param alpha_pct=4 f_mhz=6 part=3 tmax=1n
.include $ROOT/benches/wake_cases.inc

* 100 aF from every node to ground, far below any wire load: with none a run
* at ff_hot stopped on the time step. vntol at 10 uV (default 1 uV) is still
* below the 100 uV that reltol gives a node near 1 V; with the default this
* run stopped at ss_hot_low as bgood rose
.options cshunt=1e-16 vntol=1e-5

.control
* the configuration's tolerances: this run stopped on the time step at reltol 1e-3
save v(vdd_bench) v(pd) v(drive_p) v(pin) v(dclk) v(dout) v(rdy)
run

* lead of the edge release over the pin's rise, before the table is put on a
* 1 ns grid; the rise is searched from 2 ns before the release, so a release
* that lags the edge reads negative
let half = 0.5 * v(vdd_bench)[0]
meas tran released when v(pd)=$&half fall=1
let search = released - 2e-9
meas tran edge when v(pin)=$&half rise=1 td=$&search
let release_lead_ns = (edge - released) * 1e9
echo "release_lead_ns = $&release_lead_ns"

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
