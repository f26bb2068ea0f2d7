kauri-slicer decision threshold of slice b, bisection over trial bits in one transient

.param f_mhz=6
.param tper={1e-6/f_mhz} t0=3u tedge=0.1n
.csparam period={tper}
.csparam edge={tedge}
.csparam warmup_fall={t0+tper/2}
.csparam first_rise={t0+6*tper}
.csparam first_read={t0+8*tper-3n}

vdd vdd 0 {vdd}
vss vss 0 0

* phases through kit inverters, the sources give the complement
* from t0, b integrates in even periods and a integrates a 50 % bit in odd periods, so b compares
* while a integrates and fires at its fall. b's first three bits are 50 % warm-up bits, because
* the source's cascode gate (bc) settles for several periods once the outputs are first steered:
* against a settled bit, v(c2b) - v(c1b) at the end of b's second bit stood 0.23 to 0.42 % of
* the period high at the four corners, in its third bit up to 0.04 % and in its fourth 0.004 %.
* The b-sources take their level from v(vdd) to follow the supply when the operating point falls
* back to ramping it; ss_cold sample 2 failed that with a fixed level
vint_a int_a_n 0 pulse({vdd} 0 {t0+tper} {tedge} {tedge} {tper-tedge} {2*tper})
vint_b int_b_n 0 pulse({vdd} 0 {t0} {tedge} {tedge} {tper-tedge} {2*tper})
vsmp_a smp_a_n 0 pulse({vdd} 0 {t0+tper} {tedge} {tedge} {tper/2-tedge} {2*tper})
bsmp_b smp_b_n 0 v = v(int_b_n) + (v(vdd) - v(int_b_n))*v(fall_b)
bdec_a dec_a_n 0 v = v(vdd)*(1 - v(fall_b)*(1 - v(fall_a)))
bdec_b dec_b_n 0 v = v(vdd)*(1 - v(started) + v(started)*v(fall_b)*(1 - v(fall_a)))
xint_a int_a int_a_n vdd vss sg13g2_inv_1
xint_b int_b int_b_n vdd vss sg13g2_inv_1
xsmp_a smp_a smp_a_n vdd vss sg13g2_inv_1
xsmp_b smp_b smp_b_n vdd vss sg13g2_inv_1
xdec_a dec_a dec_a_n vdd vss sg13g2_inv_1
xdec_b dec_b dec_b_n vdd vss sg13g2_inv_1

* fall of b's bit
* a ramp of the period fraction against the duty level, clamped to a linear edge of tedge.
* The ramp returns to zero once a's bit has fallen, where no phase depends on it, and the
* duty is altered only while it rests there, so the change moves no edge
vduty duty 0 0.5
vramp ramp 0 pulse(0 {1.5+tedge/tper} {t0} {1.5*tper+tedge} {tedge} {tedge} {2*tper})
bfall_b fall_b 0 v = min(1, max(0, (v(ramp) - v(duty))*{tper/tedge}))

* fall of a's bit, held to the end of its period
vfall_a fall_a 0 pulse(0 1 {t0+1.5*tper} {tedge} {tedge} {0.5*tper-tedge} {2*tper})
vstarted started 0 pwl(0 0 {t0} 0 {t0+tedge} 1)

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
* capacitor by 0.3 uV in the two periods between its resets. 500 Newton iterations before gmin
* stepping (itl1, default 100) were enough for one of the two. 10 aF from every node to ground,
* far below any wire load: without it a trial at ss_cold stopped on the time step while slice
* b's latch resolved. An absolute voltage tolerance of 10 uV (vntol, default 1 uV), below the
* 100 uV that reltol gives a node near 1 V, as in the wake and powerup decks: without it a
* trial at ff_hot (sample 8) stopped on the time step at 3.594 us
.options klu itl1=500 rshunt=1e12 cshunt=1e-17 vntol=1e-5
* a relative tolerance of 1e-3, eased from the configuration's 1e-4, halves the time. On samples
* 1 to 4 at each corner the threshold stayed in 8 of 16 and moved by one search step in the others
.options reltol=1e-3
* the 20 ns print step also caps the time step, so the quiet 3 us before the first edge takes
* about 150 points instead of 600; every edge and latch event still sets its own steps. Against
* a 5 ns step, three samples (typ seed 1, ss_cold seeds 1 and 3) gave the same threshold in two
* and one search step (0.19 %) less in the third, with 28 % fewer time points
.tran 20n {t0+18*tper}

.control
save v(q_b) v(vdd)

set low = 0.47
set high = 0.53
set valid = 1

* the b-source sets no breakpoint, so the run halts at both ends of every fall of b's bit to put
* a time step on each corner of its edge, as on a pwl corner. A halt time takes six digits, so
* it lands within 5 ps of the corner or of the read instant

* warm-up bits of b
let fall = warmup_fall
repeat 3
  let fall_end = fall + edge
  stop when time = $&fall
  stop when time = $&fall_end
  let fall = fall + 2*period
end
run
repeat 5
  resume
end
if abs(time[length(time) - 1] - fall_end) > 10p
  set valid = 0
end

* five halvings, then a trial at any end that no halving moved
let trial = 1
repeat 6
  set active = 0
  if trial < 6
    let trial_duty = ($low + $high)/2
    set active = 1
  else
    if $low = 0.47
      let trial_duty = 0.47
      set active = 1
    end
    if $high = 0.53
      let trial_duty = 0.53
      set active = 1
    end
  end
  if $valid = 0
    set active = 0
  end

  if $active > 0
    alter vduty dc = $&trial_duty
    let fall = first_rise + 2*(trial - 1)*period + trial_duty*period
    let fall_end = fall + edge
    let read_time = first_read + 2*(trial - 1)*period
    stop when time = $&fall
    stop when time = $&fall_end
    stop when time = $&read_time
    resume
    resume
    resume

    * the last point is the halt; a run that did not halt at the read reads nothing
    let q_read = -1
    let last = length(time) - 1
    if abs(time[last] - read_time) < 10p
      let q_read = v(q_b)[last]
    end
    let read_at = time[last]
    echo "trial $&trial at duty $&trial_duty: q_b $&q_read V at $&read_at s"
    if q_read < -0.5
      set valid = 0
    end

    if trial < 6
      if q_read > v(vdd)[0]/2
        set high = "$&trial_duty"
      else
        set low = "$&trial_duty"
      end
    else
      if trial_duty < 0.5
        if q_read > v(vdd)[0]/2
          set valid = 0
        end
      else
        if q_read < v(vdd)[0]/2
          set valid = 0
        end
      end
    end
  end
  let trial = trial + 1
end

if $valid > 0
  let threshold_pct = (($low + $high)/2 - 0.5)*100
  echo "threshold_pct = $&threshold_pct"
else
  echo "no bracket: the bit did not decide zero at duty 0.47 and one at 0.53"
end
.endc
.end
