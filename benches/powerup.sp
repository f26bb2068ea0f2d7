kauri-slicer power-up with pd low, pattern running

.param alpha_pct=4 f_mhz=6
.param tper={1e-6/f_mhz} alpha={alpha_pct/100} tedge=2n t0=200n
.param ramp=5u tstop={0.9*ramp+3.05u}

.include $ROOT/cells/kauri_rx.sp
.include $ROOT/build/kauri_pg_gates.sp
.include $ROOT/benches/pattern.inc

* supply ramp, and the pin swinging with the supply
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
vnominal nominal 0 {vdd}
bpin scaled 0 v = v(drive) * v(vdd) / {vdd}
rpin scaled pin 1k
cpin pin 0 1p

* pd tied low, as in a chip that powers up awake
xrx pin vss dout dclk rdy vdd vss kauri_rx_gates
cdout dout 0 20f
cdclk dclk 0 20f
crdy rdy 0 20f

* every node starts at 0 V with the supply.
* 100 aF from every node to ground, and a 10 uV absolute voltage tolerance,
* as in the wake deck: without the capacitors the run at ss_cold, and without
* the tolerance the run at ff_hot, stopped on the time step.
* klu, and a 5 ns step cap, each stopped the run at ff_hot on the time step
* at the pin, so neither is used
.options cshunt=1e-16 vntol=1e-5
.tran 1n {tstop} uic

.control
save v(vdd) v(nominal) v(drive) v(dclk) v(dout) v(rdy)
run
linearize v(vdd) v(nominal) v(drive) v(dclk) v(dout) v(rdy)
* the supply below 90 % stands for pd, so the check times from there
let supply = v(nominal)[0]
let pd = supply * (v(vdd) lt 0.9 * supply)
let drive = v(drive)
let dclk = v(dclk)
let dout = v(dout)
let rdy = v(rdy)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat pd drive dclk dout rdy
.endc
.end
