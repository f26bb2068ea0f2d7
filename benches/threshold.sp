kauri-slicer decision threshold of slice b, bisection on the measured bit's duty

.param f_mhz=6
.param tper={1e-6/f_mhz} t0=3u tedge=0.1n duty=0.5
.param rm1={t0} fm1={t0+tper/2} r0={t0+tper} f0={t0+1.5*tper}
.param r1={t0+2*tper} f1={t0+2*tper+duty*tper} r2={t0+3*tper} f2={t0+3.5*tper}
.param tread={t0+4*tper-3n}

vdd vdd 0 {vdd}
vss vss 0 0
vread read_at 0 {tread}

* phases through kit inverters, the sources give the complement
* b and a integrate one warm-up bit each, b integrates the measured bit, then b fires at f2
vint_a int_a_n 0 pwl(0 {vdd} {r0} {vdd} {r0+tedge} 0 {r1} 0 {r1+tedge} {vdd} {r2} {vdd} {r2+tedge} 0)
vint_b int_b_n 0 pwl(0 {vdd} {rm1} {vdd} {rm1+tedge} 0 {r0} 0 {r0+tedge} {vdd} {r1} {vdd} {r1+tedge} 0 {r2} 0 {r2+tedge} {vdd})
vsmp_a smp_a_n 0 pwl(0 {vdd} {r0} {vdd} {r0+tedge} 0 {f0} 0 {f0+tedge} {vdd} {r2} {vdd} {r2+tedge} 0 {f2} 0 {f2+tedge} {vdd})
vsmp_b smp_b_n 0 pwl(0 {vdd} {rm1} {vdd} {rm1+tedge} 0 {fm1} 0 {fm1+tedge} {vdd} {r1} {vdd} {r1+tedge} 0 {f1} 0 {f1+tedge} {vdd})
vdec_a dec_a_n 0 pwl(0 {vdd} {fm1} {vdd} {fm1+tedge} 0 {f0} 0 {f0+tedge} {vdd} {f1} {vdd} {f1+tedge} 0 {f2} 0 {f2+tedge} {vdd})
vdec_b dec_b_n 0 pwl(0 {vdd} {rm1} {vdd} {rm1+tedge} 0 {fm1} 0 {fm1+tedge} {vdd} {f0} {vdd} {f0+tedge} 0 {f1} 0 {f1+tedge} {vdd} {f2} {vdd} {f2+tedge} 0)
xint_a int_a int_a_n vdd vss sg13g2_inv_1
xint_b int_b int_b_n vdd vss sg13g2_inv_1
xsmp_a smp_a smp_a_n vdd vss sg13g2_inv_1
xsmp_b smp_b smp_b_n vdd vss sg13g2_inv_1
xdec_a dec_a dec_a_n vdd vss sg13g2_inv_1
xdec_b dec_b dec_b_n vdd vss sg13g2_inv_1

* every block runs from the operating point, the capacitors and the idle source outputs start empty.
* the first edge comes at 3 us, because at ss_cold the bias still moves for about 1 us after the operating point
vpd pd_n 0 {vdd}
xpd pd pd_n vdd vss sg13g2_inv_1
.ic v(c1a)=0 v(c1b)=0 v(c2a)=0 v(c2b)=0 v(xsrc.dump)=0 v(xsrc.out1)=0 v(xsrc.out2)=0

xref pd ib_src ib_cmp_a ib_cmp_b bgood vdd vss kauri_ref
xsrc ib_src pd int_a int_b smp_a smp_b c1a c1b c2a c2b vdd vss kauri_src
xslice_a c1a c2a int_a dec_a ib_cmp_a pd q_a vdd vss kauri_slice
xslice_b c1b c2b int_b dec_b ib_cmp_b pd q_b vdd vss kauri_slice

* wire loads as in the receiver, the abutted capacitor nets have none
xw_ib_src ib_src vss cparasitic c=20f
xw_ib_cmp_a ib_cmp_a vss cparasitic c=20f
xw_ib_cmp_b ib_cmp_b vss cparasitic c=20f
xw_q_a q_a vss cparasitic c=10f
xw_q_b q_b vss cparasitic c=10f

* the operating point with unsteered source outputs converges at ss_cold with klu only. Two
* mismatch samples at ss_cold failed it even so (NaN at every node after gmin and source
* stepping); 1 TOhm from every node to ground let both converge. Its 1 pA moves a 1 pF
* capacitor by 1 uV in the 0.7 us of the bits. 500 Newton iterations before gmin stepping
* (itl1, default 100) were enough for one of the two. 10 aF from every node to ground, far
* below any wire load: without it a trial at ss_cold stopped on the time step while slice b's
* latch resolved. An absolute voltage tolerance of 10 uV (vntol, default 1 uV), below the
* 100 uV that reltol gives a node near 1 V, as in the wake and powerup decks: without it a
* trial at ff_hot (sample 8) stopped on the time step at 3.594 us
.options klu itl1=500 rshunt=1e12 cshunt=1e-17 vntol=1e-5
* the 20 ns print step also caps the time step, so the quiet 3 us before the first edge takes
* about 150 points instead of 600; every edge and latch event still sets its own steps. Against
* a 5 ns step, three samples (typ seed 1, ss_cold seeds 1 and 3) gave the same threshold in two
* and one search step (0.19 %) less in the third, with 28 % fewer time points
.tran 20n {tread+1n}

.control
save v(q_b) v(c1b) v(c2b) v(read_at) v(vdd)

* shell variables carry the search from one run's plot to the next
set low = 0.47
set high = 0.53
set valid = 1

* bisection, each trial from the operating point
repeat 5
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam duty = $middle
  reset
  run
  let t = v(read_at)[0]
  let q_middle = -1
  meas tran q_middle find v(q_b) at=$&t
  if q_middle < -0.5
    set valid = 0
  end
  if q_middle > v(vdd)[0]/2
    set high = $middle
  else
    set low = $middle
  end
end

* an end that no trial moved must still decide its own way
if $low = 0.47
  alterparam duty = 0.47
  reset
  run
  let t = v(read_at)[0]
  let q_low = -1
  meas tran q_low find v(q_b) at=$&t
  if q_low < -0.5
    set valid = 0
  end
  if q_low > v(vdd)[0]/2
    set valid = 0
  end
end
if $high = 0.53
  alterparam duty = 0.53
  reset
  run
  let t = v(read_at)[0]
  let q_high = -1
  meas tran q_high find v(q_b) at=$&t
  if q_high < -0.5
    set valid = 0
  end
  if q_high < v(vdd)[0]/2
    set valid = 0
  end
end

if $valid > 0
  let threshold_pct = (($low + $high)/2 - 0.5)*100
  echo "threshold_pct = $&threshold_pct"
else
  echo "no bracket: the bit did not decide zero at duty 0.47 and one at 0.53"
end
.endc
.end
