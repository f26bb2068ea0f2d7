kauri-slicer wake-up from power-down, pattern and complement

.param alpha_pct=4 f_mhz=6
.param tper={1e-6/f_mhz} alpha={alpha_pct/100} tedge=2n t0=200n

* releases: pin high, pin low, 0.2 ns before a rising edge
.param release1={t0+2.25*tper} assert2={t0+34*tper}
.param release2={t0+38.75*tper} assert3={t0+70*tper}
.param release3={t0+74*tper+tedge/2-0.2n}
.param tstop={t0+106*tper}

.include $ROOT/cells/kauri_rx.sp
.include $ROOT/build/kauri_pg_gates.sp
.include $ROOT/benches/pattern_wake.inc

vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vss vss 0 0

* pd through a kit inverter, shared by both receivers
vpdb pdb 0 pwl(0 0 {release1-2n} 0 {release1} {vdd} {assert2-2n} {vdd} {assert2} 0
+ {release2-2n} 0 {release2} {vdd} {assert3-2n} {vdd} {assert3} 0
+ {release3-2n} 0 {release3} {vdd})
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

.tran 1n {tstop}

.control
save v(pd) v(drive_p) v(dclk_p) v(dout_p) v(rdy_p) v(drive_c) v(dclk_c) v(dout_c) v(rdy_c)
run
linearize v(pd) v(drive_p) v(dclk_p) v(dout_p) v(rdy_p) v(drive_c) v(dclk_c) v(dout_c) v(rdy_c)
set wr_singlescale
set wr_vecnames
let pd = v(pd)
let drive = v(drive_p)
let dclk = v(dclk_p)
let dout = v(dout_p)
let rdy = v(rdy_p)
wrdata wake_pattern.dat pd drive dclk dout rdy
let drive = v(drive_c)
let dclk = v(dclk_c)
let dout = v(dout_c)
let rdy = v(rdy_c)
wrdata wake_complement.dat pd drive dclk dout rdy
.endc
.end
