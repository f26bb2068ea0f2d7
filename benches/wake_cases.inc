* wake-up cases, one receiver a run; the deck sets f_mhz, part and tmax:
*   1  d_cosim logic on the pattern, pd released with the pin low, then high
*   2  d_cosim logic on the complement, released low, at an edge, then high
*   3  gate-level logic on the pattern, released at an edge
* a receiver's supply and logic start at 0 V in every run, so the gate-level
* case comes up from a full power-down

.param tper={1e-6/f_mhz} alpha={alpha_pct/100} tedge=2n t0=100n
.param hold=3.05u sleep=0.52u

* pdb switches at these times and pd crosses mid-rail one kit inverter delay
* later. Low and high releases come a quarter period before and after the
* pin's fall. The pin crosses mid-rail 1.85 ns after the drive starts a 2 ns
* edge, and at typ the inverter takes 0.17 ns into the d_cosim receiver's pd,
* so the complement's edge release leads the pin by about 0.2 ns. The
* gate-level receiver's pd also carries the logic's supply header (0.30 ns),
* and its release comes within 0.11 ns of the edge: with the same 0.2 ns lead
* that run stopped on the time step at ff_hot
.param first={t0+(floor((0.5u-t0)/tper)+1)*tper}
.param low1={first+0.75*tper}
.param high1={t0+(floor((low1+hold+sleep-t0)/tper)+1.25)*tper}
.param edge2={t0+(floor((low1+hold+sleep-t0)/tper)+1)*tper+1.483n}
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
* starts with every node at 0 V and lets pd set the state
.tran 1n {tstop} 0 {tmax} uic
