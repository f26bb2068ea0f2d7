kauri-slicer whole receiver decoding the 64-bit pattern

* the pattern starts 2.4 us into the run at every frequency, after 12 preamble
* bits and 2.3 us after pd release. rdy rises about 1.72 us after the release
* at 6 MHz and 2.01 us at 12 MHz, the preamble's edges setting the time
.param alpha_pct=4 f_mhz=6
.param tper={1e-6/f_mhz} alpha={alpha_pct/100} tedge=2n t0={2.4u-12*tper}
.param tstop={t0+80*tper}

.include $ROOT/cells/kauri_rx.sp
.include $ROOT/cells/kauri_pg_cosim.sp
.include $ROOT/benches/pattern.inc

vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vss vss 0 0

* pin through 1 kOhm into 1 pF
rpin drive pin 1k
cpin pin 0 1p

* pd released at 100 ns through a kit inverter
vpdb pdb 0 pwl(0 0 100n 0 102n {vdd})
xpd pd pdb vdd_bench vss sg13g2_inv_1

xrx pin pd dout dclk rdy vdd vss kauri_rx
cdout dout 0 20f
cdclk dclk 0 20f
crdy rdy 0 20f

* tolerance eased from the configuration's 1e-4, which took about twice the
* time; 10 aF from every node to ground keeps the looser run off the time-step
* stops that it met without them at ss_cold and ff_hot.
* trtol stays at the 1 that ngspice sets for a circuit with an XSPICE device,
* with the 1 ns step cap. trtol 3 or 7, a 5 ns cap and extra breakpoints
* through the pin edges each took time off at typ, and each stopped on the
* time step in a case that these settings run through
.options reltol=1e-3 cshunt=1e-17
.tran 1n {tstop}

.control
save v(vdd) v(drive) v(dclk) v(dout) v(rdy) v(xrx.xanalog.c1a) v(xrx.xanalog.c1b) v(xrx.xanalog.c2a) v(xrx.xanalog.c2b)
run

* highest c2 on either slice
meas tran c2a_max max v(xrx.xanalog.c2a)
meas tran c2b_max max v(xrx.xanalog.c2b)
let c2_max_v = c2a_max
if c2b_max > c2_max_v
  let c2_max_v = c2b_max
end
echo "c2_max_v = $&c2_max_v"

* the same once rdy is up, leaving out the first loads after the release.
* a failed meas keeps the old value, so ready_at starts negative
let half = 0.5 * v(vdd)[0]
let ready_at = -1
meas tran ready_at when v(rdy)=$&half rise=1
if ready_at > 0
  let ready_us = ready_at * 1e6
  echo "ready_us = $&ready_us"
  meas tran c2a_ready max v(xrx.xanalog.c2a) from=$&ready_at
  meas tran c2b_ready max v(xrx.xanalog.c2b) from=$&ready_at
  let c2_ready_max_v = c2a_ready
  if c2b_ready > c2_ready_max_v
    let c2_ready_max_v = c2b_ready
  end
  echo "c2_ready_max_v = $&c2_ready_max_v"
else
  echo "c2_ready_max_v withheld: rdy never rises"
end

* c1 of both slices for the end voltage after rdy
linearize v(drive) v(dclk) v(dout) v(rdy) v(xrx.xanalog.c1a) v(xrx.xanalog.c1b)
let c1a = v(xrx.xanalog.c1a)
let c1b = v(xrx.xanalog.c1b)
set wr_singlescale
set wr_vecnames
wrdata rx.dat v(drive) v(dclk) v(dout) v(rdy) c1a c1b
.endc
.end
