kauri-slicer decision threshold of slice b, bisection on its trial bits in one transient

.param f_mhz=6
.param tper={1e-6/f_mhz} t0=3u tedge=0.1n
.csparam period={tper}
.csparam start={t0}
.csparam edge={tedge}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* phases through kit inverters, the sources give the complement.
* from t0, slice b integrates in even periods and slice a a 50 % bit in odd periods, so b
* compares while a integrates and fires at a's fall. b's first three bits are 50 % warm-up
* bits, because the source's cascode gate (bc) settles for several periods once the outputs
* are first steered: against a settled bit, v(c2b) - v(c1b) at the end of b's second bit stood
* 0.23 to 0.42 % of the period high at the four corners, in its third bit up to 0.04 % and in
* its fourth 0.004 % (sample 1, core extracted). The trials are b's fourth bit and every second
* bit after it
vint_b int_b_n 0 pulse({vdd} 0 {t0} {tedge} {tedge} {tper-tedge} {2*tper})
vint_a int_a_n 0 pulse({vdd} 0 {t0+tper} {tedge} {tedge} {tper-tedge} {2*tper})
vsmp_a smp_a_n 0 pulse({vdd} 0 {t0+tper} {tedge} {tedge} {tper/2-tedge} {2*tper})

* the three phases that follow b's fall, at 50 % through the warm-up: b's bit (smp_b), a's
* latch firing at b's fall until a's fall (dec_a), and b's latch reset from b's fall until a's
* fall (dec_b, which fires at a's fall and stays resolved until b's next fall). Before each
* trial the control section redraws them for that trial's duty
vsmp_b smp_b_n 0 pulse({vdd} 0 {t0} {tedge} {tedge} {tper/2-tedge} {2*tper})
vdec_a dec_a_n 0 pulse({vdd} 0 {t0+tper/2} {tedge} {tedge} {tper-tedge} {2*tper})
vdec_b dec_b_n 0 pulse({vdd} 0 {t0-tper/2} {tedge} {tedge} {tper-tedge} {2*tper})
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
* capacitor by 0.3 uV in the two periods between its resets. 500 Newton iterations before gmin
* stepping (itl1, default 100) were enough for one of the two. 10 aF from every node to ground,
* far below any wire load: without it a trial at ss_cold stopped on the time step while slice
* b's latch resolved. An absolute voltage tolerance of 10 uV (vntol, default 1 uV), below the
* 100 uV that reltol gives a node near 1 V, as in the wake and powerup decks: without it a
* trial at ff_hot (sample 8) stopped on the time step at 3.594 us.
* Newton straight from the initial guess (the 500 iterations of itl1) converged in none of
* the 400 trials of CI at 5c1f5c0, every one went on to gmin stepping, so the deck starts
* there (noopiter)
.options noopiter klu itl1=500 rshunt=1e12 cshunt=1e-17 vntol=1e-5
* the 20 ns print step also caps the time step, so the quiet 3 us before the first edge takes
* about 150 points instead of 600; every edge and latch event still sets its own steps. The
* run is long enough for the longest search, eleven trials; it halts for good after the last
.tran 20n {t0+30*tper}

.control
save v(q_b) v(vdd)

* bisection on a grid of 0.1875 % of the period over 47 to 53 %. Four trials search the
* middle 3 % (48.5 to 51.5 %), where 78 of the 80 samples lay in a run of this deck. An end
* of the middle 3 % that no trial has moved is tried once the four are done, and a bit that
* decides the other way there opens the outer 1.5 % on that side, searched in three trials;
* an end of the 6 % that no trial moved must still decide its own way.
* the run halts 3 ns before each of b's bits starts, reads q_b there (b fired at a's fall, half
* a period before) and redraws the next bit's phases. A halt time takes six digits and lands
* within 5 ps. A pulse source schedules its next edge as a breakpoint when the run passes the
* one it scheduled last, and an alter leaves that time as it was. So each redrawn pulse repeats
* every two periods, like the phases as drawn, and the breakpoint left by the last trial's pulse
* falls on the next trial's rise; with pulses that never repeat the trial bit's fall was stepped
* over, up to 0.4 % of the period less charge on c2b at typ. The pulses are written from vectors,
* which keep every digit
set low = 0.485
set high = 0.515
set low_open = 1
set high_open = 1
set steps = 4
set valid = 1
set going = 1

* a transient that ngspice cannot finish (a time-step stop) is made again once, fresh from
* the operating point with the same warm-up, and the search goes on from the trial that
* stopped. ff_hot sample 15 stopped that way, 0.3 ns before the fall of its second trial bit,
* while the trial pulses still lost their breakpoints; made again, it gave the threshold of a
* run that went through
set fresh = 1
set retries = 1

while $going > 0
  set ready = 1
  if $fresh > 0
    * the warm-up phases, redrawn as in the netlist for a second transient, and a halt
    * before b's fourth bit
    set fresh = 0
    if $retries < 1
      let shape = vector(7)
      let shape[0] = supply
      let shape[1] = 0
      let shape[2] = start
      let shape[3] = edge
      let shape[4] = edge
      let shape[5] = period/2 - edge
      let shape[6] = 2*period
      alter @vsmp_b[pulse] = shape
      let shape[2] = start + period/2
      let shape[5] = period - edge
      alter @vdec_a[pulse] = shape
      let shape[2] = start - period/2
      alter @vdec_b[pulse] = shape
      delete all
    end
    let bit = 6
    let read_at = start + bit*period - 3n
    stop when time = $&read_at
    run
    if abs(time[length(time) - 1] - read_at) > 10p
      set ready = 0
      echo "the warm-up did not reach its halt"
      if $retries > 0
        set retries = 0
        set fresh = 1
      else
        set valid = 0
        set going = 0
      end
    end
  end

  * the next trial: the middle of the bracket, else an end that no trial has moved
  set mode = 0
  if $ready > 0
    if $steps > 0
      let trial = ($low + $high)/2
      set mode = 1
    else
      if $low_open > 0
        let trial = $low
        set mode = 2
      else
        if $high_open > 0
          let trial = $high
          set mode = 3
        else
          set going = 0
        end
      end
    end
  end

  if $mode > 0
    * b's bit from its rise to its fall at the trial duty, a's latch fires at that fall and
    * b's latch resets there until a's fall
    let shape = vector(7)
    let shape[0] = supply
    let shape[1] = 0
    let shape[2] = start + bit*period
    let shape[3] = edge
    let shape[4] = edge
    let shape[5] = trial*period - edge
    let shape[6] = 2*period
    alter @vsmp_b[pulse] = shape
    let shape[2] = start + (bit + trial)*period
    let shape[5] = (1.5 - trial)*period - edge
    alter @vdec_a[pulse] = shape
    let shape[0] = 0
    let shape[1] = supply
    alter @vdec_b[pulse] = shape
    let bit = bit + 2
    let read_at = start + bit*period - 3n
    stop when time = $&read_at
    resume
    let last = length(time) - 1
    let q_trial = -1
    if abs(time[last] - read_at) < 10p
      let q_trial = v(q_b)[last]
    end
    let one = q_trial gt supply/2
    set one = "$&one"
    set trial = "$&trial"
    echo "trial at duty $trial: q_b $&q_trial V"
    if q_trial < -0.5
      set mode = 0
      if $retries > 0
        echo "the trial did not reach its halt: made again in a fresh transient"
        set retries = 0
        set fresh = 1
      else
        set valid = 0
        set going = 0
      end
    end
    if $mode = 1
      if $one > 0
        set high = $trial
        set high_open = 0
      else
        set low = $trial
        set low_open = 0
      end
      let steps = $steps - 1
      set steps = "$&steps"
    end
    if $mode = 2
      set low_open = 0
      if $one > 0
        if $low > 0.4701
          * below the middle 3 %: the outer 1.5 % on the low side
          set high = $low
          let low = $low - 0.015
          set low = "$&low"
          set low_open = 1
          set steps = 3
        else
          set valid = 0
          set going = 0
        end
      end
    end
    if $mode = 3
      set high_open = 0
      if $one < 1
        if $high < 0.5299
          * above the middle 3 %: the outer 1.5 % on the high side
          set low = $high
          let high = $high + 0.015
          set high = "$&high"
          set high_open = 1
          set steps = 3
        else
          set valid = 0
          set going = 0
        end
      end
    end
  end
end

if $valid > 0
  let threshold_pct = (($low + $high)/2 - 0.5)*100
  echo "threshold_pct = $&threshold_pct"
else
  echo "no bracket: a halt missed its instant, or the bit did not decide zero at duty 0.47 and one at 0.53"
end
.endc
.end
