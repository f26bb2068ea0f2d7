Design review
=============

The plan was reviewed once before design work, by readers who had only the
specification and the plan. Each finding below was shown by arithmetic on a
concrete case. The table keeps the failing case, its severity, the fix that was
made, and the run that covers it with what that run printed. Figures are from
the schematic unless a row says otherwise. "CI" is the whole ``.ci/run`` on a
clean clone with an empty HOME of 2026-12-23, which ended in SIGNOFF OPEN.

A second reading of the plan added cases P1 and P2 after the first circuits
existed.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - R1
     - A latch released at R sees the preamp about one time constant late. With
       13 to 18 ns that shifts the threshold by 3.9 % (typ) to 5.4 % (ss_cold),
       so every zero decodes as a one.
     - blocks decode
     - The latch fires at F, after the preamp settled through the whole high
       time. The preamp time constant is held to 15 ns or less at ss_cold.
     - Threshold bench, nominal, 7 bisection trials (0.047 % steps),
       ``signoff sim signoff/kauri.toml threshold --samples 0 --at f_mhz=3,6``.
       ss_cold: +0.023 % at 6 MHz and at 3 MHz, met. typ: +0.023 % at 6 MHz,
       +0.023 % at 4 MHz and +0.164 % at 3 MHz, a miss of the 0.1 % agreement
       at 3 MHz. The difference grows at the lower frequency, so it is no
       preamp lag. At 3 MHz and typ C1 ends near 0.79 V, above the comparator's
       input range, where the tail leaves saturation (see R10). An AC and a
       step run on the slice at ss_cold gave a preamp time constant of 8.7 to
       9.3 ns at 0.26 V and 7.3 to 8.1 ns at 0.10 V (limit 15 ns).
   * - R2
     - The decision was captured at the edge that also reset the latch. At
       ff_hot the reset can win, so one polarity is captured wrong.
     - blocks decode
     - The latch is held reset from the previous F through compare, fires at F
       and stays resolved until its next F. The output latch closes at the next
       R. The capacitor reset starts from the latch's completion.
     - A copy of the threshold bench that decides at each corner's
       threshold plus and minus 1 % of the period, reading q_b before the next
       R and again after the output latch closed and the latch was reset.
       Zero below and one above at typ, ss_cold, ff_hot and ss_hot_low, at
       both reads. The rx bench decodes the pattern with no error at the four
       corners (``signoff sim signoff/kauri.toml rx``).
   * - R3
     - The reference drove the source's gates (about 3.3 pF at ss_cold) with
       0.86 uA, so start-up took about 3.3 us.
     - blocks start-up and wake
     - The reference hands out currents. The source and each slice make their
       own gate voltages from a local diode.
     - Startup bench with the source and slice diodes as loads,
       ``signoff sim signoff/kauri.toml startup``: startup_us 0.563 (typ),
       0.787 (ss_cold), 0.541 (ff_hot), 0.638 (ss_hot_low), met (limit 2 us).
       The source's own mirror gates still slew and settle for about 0.5 us
       after the reference is up (see R5).
   * - R4
     - After a short power-down the NMOS gate of the loop decayed through one
       device, a level-sensing start-up read "running", and the restart took
       about 12 us at ss_cold.
     - blocks wake
     - pd clamps every loop node to its off rail. The start-up is kicked by pd
       release and turned off by sensing the branch current.
     - Same startup runs, after pd pulses of 0.3, 1, 3, 10 and 30 us:
       at most 0.354 us (typ), 0.640 us (ss_cold), 0.307 us (ff_hot) and
       0.411 us (ss_hot_low), independent of the pulse length.
   * - R5
     - While the bias ramps, bits decode as zero and count as correct, so the
       wake figure could start early. One release instant tests one pin level.
     - blocks the meaning of the wake row
     - The wake figure is the worst over releases with the pin low, high and
       0.2 ns before an edge, with the pattern and its complement. rdy waits for
       bgood, and any error after rdy fails the release.
     - The patch tests/faults/slow_startup.patch, a deliberate test bug
       applied to a copy, delays the reference's start-up kick. Startup bench on
       the copy at typ: 0.35 us to 1.37 us after pd release. Wake bench on the
       copy at typ: wake_us 3.017, with two of six cases not woken within
       their 3 us (``signoff sim signoff/kauri.toml wake --corner typ`` in the
       copy). The unpatched deck at typ gave wake_us 1.044, so the slowed start-up raised the figure by 1.97 us, met (at least 0.9 us).
   * - R6
     - The phase generator read s in a race against ck, with setup shortest at
       ff_hot. d_cosim orders events, so no bench would show the race.
     - can block decode unseen
     - The machine acts on ck's trailing edge. The ck pulse is sized at ff_hot.
       The wake bench runs the gate-level phase generator at every corner.
     - Wake bench with gate-level logic, CI: wake_us 1.044 (typ), 1.128
       (ss_cold), 1.001 (ff_hot), 1.045 (ss_hot_low), no error after rdy.
       Two earlier CI runs each lost one corner to "timestep too small", mended
       by 10 aF from every node to ground in the wake deck (a note in
       doc/failures).
       Edge bench at ff_hot: ck pulse 1.71 ns, 1.31 ns beyond the slow-corner
       setup and minimum pulse of sg13g2_dfrbpq_1 (row ck_pulse_margin). The
       flow's slack rows are not built yet. The first wake runs failed at every
       corner with a wrong bit just after rdy (a note in doc/failures).
   * - R7
     - The slice latches were outside the power-down reset. A master left near
       mid-rail draws tens of microamperes at ff_hot against 500 nA.
     - blocks power-down current
     - pd enters kauri_slice and clears both latches.
     - Powerdown bench, CI: every slice latch, phase output,
       flip-flop node and Schmitt-trigger node within 0.17 mV of a rail at
       every corner (row powerdown_latches). Supply current 13 nA (typ),
       1.8 nA (ss_cold), 12 nA (ss_hot_low) and 517 nA at ff_hot, a miss of
       the 500 nA limit that stands in the pending list.
   * - R8
     - The edge-asymmetry shift is Delta/T, not Delta/(2T), and the systematic
       budget did not add up.
     - threatens model agreement
     - Delta/T is used with Delta of 0.25 ns or less, and the budget was
       restated as 0.36 %. An edge bench measures Delta through the Schmitt
       trigger, gate-level logic and drivers.
     - Edge bench, ``signoff sim signoff/kauri.toml edge``, with the
       phase outputs taken from flip-flops: delta_ns -0.017 (typ), -0.097
       (ss_cold), -0.038 (ff_hot), -0.039 (ss_hot_low), met (0.25 ns). The
       first logic, with phase outputs decoded by gates, gave up to -0.42 ns
       (a note in doc/failures). The model row is not built yet.
   * - R9
     - Output 2's own node (about 20 fF) joined C2 from the dump voltage, an
       error of 0.5 % at typ and -1 % at 12 MHz.
     - costs margin, threatens model agreement
     - Output 2 dumps into a fifth 1 pF unit that is reset while the pin is
       high. The threshold bench integrates three full periods of slice b,
       each followed by one of slice a, before its first trial bit.
     - Threshold bench, nominal, with a warm-up bit on each slice before
       the measured bit: +0.023 % (typ), +0.023 % (ss_cold), -0.023 % (ff_hot),
       +0.211 % (ss_hot_low). Measured on the first integrated bit instead, the
       bench printed +2.65 % at typ (a note in doc/failures). With three
       warm-up bits of slice b and the core extracted (the deck as kept,
       ``signoff sim signoff/kauri.toml threshold --samples 0``): +0.281 %
       at typ, ss_cold and ff_hot and +1.031 % at ss_hot_low, where the
       systematic offset exceeds the 0.36 % that the plan budgets. The
       comparison with the whole-receiver threshold waits for the model.
   * - R10
     - At ss_hot_low with V_C2 at 0.63 V the input pair's tail had 70 mV where it
       needs 120 mV.
     - costs margin
     - The pair's n-wells are tied to its source. The inputs run at gm/ID of 25
       or more with a weak-inversion tail.
     - Headroom bench, ``signoff sim signoff/kauri.toml headroom``:
       tail margin -96 mV and tail current -35 % at ss_hot_low, a miss of both
       criteria (VSD at least Vdsat + 50 mV, current within 5 %). typ gives
       +44.5 mV and -4.0 %. Each input unit needs 0.39 to 0.42 V of VSG at
       0.8 uA, which with the tail's saturation voltage exceeds the 0.43 V
       left at 1.08 V. The rows headroom_margin and headroom_current stand in
       the pending list. The receiver still decodes at ss_hot_low with no
       error.
   * - R11
     - At 12 MHz and ss_cold a zero leaves C2 at 0.11 V, under the planned
       0.2 V input floor.
     - minor, stretch row
     - The comparator input range reaches down to 0.1 V.
     - rx bench at typ, ``signoff sim signoff/kauri.toml rx --corner
       typ``: stretch_alpha2 0 errors, stretch_12mhz 0 errors. The other
       corners are printed by each whole ``signoff run``.
   * - R12
     - CI counted at about 41 minutes on 8 cores against an aim of 30.
     - minor
     - Short threshold searches from the operating point. The CI time is
       measured and recorded.
     - CI on a clean clone with an empty HOME, 8 cores: 70 minutes
       (4190 s), a miss of the 30 minute aim, within the 120 minute bound. The
       largest items are the wake bench (two receivers with gate-level logic,
       about 45 minutes a corner), the 12 rx runs of 8 to 10 minutes each and
       the 80 threshold runs.
   * - P1
     - The supply ramps with pd already low. Without a reset while pd is low,
       the phase generator and the rdy flags come up at random, and rdy can
       rise as soon as bgood does.
     - blocks the known state after power-up
     - The phase generator is reset asynchronously while pd is high or bgood is
       low, and only the release is synchronised to ck. The slices and the
       source are cleared by pd and by the phase outputs that the reset holds
       low.
     - Icarus power-up case of ``make logic-reset`` (row logic_reset):
       no unknown output, rdy up after bgood. Powerup bench, a 5 us supply
       ramp with pd tied low and gate-level logic, CI: no wrong bit after rdy
       at typ, ss_cold and ss_hot_low. At ff_hot rdy rose at 2.8 us with the
       supply at 0.74 V and the next bit was wrong, so the case is still open
       and the row powerup_errors stands in the pending list.
   * - P2
     - The noise bench held only the comparator and the source. Reference noise
       is common to both outputs but reaches V_C2 - V_C1 through the
       high-minus-low window, about 0.35 mV with the 45 kOhm resistor alone,
       which with the budgeted 0.47 mV exceeds the 0.6 mV limit.
     - threatens the noise row
     - The noise bench contains kauri_ref and its mirrors, and the common part
       of the source noise is weighted by the high-minus-low window.
     - Noise bench with kauri_ref, the source and one slice,
       ``signoff sim signoff/kauri.toml noise --corner typ``: noise_mv 0.52
       (common 0.27, output 2 alone 0.25, output 1 alone 0.18, kT/C 0.08,
       comparator 0.31), met (0.6 mV). The first cut gave 0.66 mV with the
       comparator at 0.50 mV (a note in doc/failures).

Review of the revised plan
--------------------------

A reading of the revised plan against the first whole circuit added R13 to
R21. Cases C1 to C4 come from the same round of work on the landed circuit.
"CI" in these rows is the ``.ci/run`` of 2026-12-23 on the commit that drew
the core, described in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - R13
     - bgood had no supply sense. A level from I_R and rppd is PTAT and trips
       at 1.19 V at 85 C, so it cannot stand in for a voltage reference. On
       a supply ramp with pd low, rdy rose at ff_hot with the supply at 0.74 V
       and the next bit was wrong.
     - blocks decode and wake at 1.08 V
     - bgood is the AND of four senses in kauri_ref: the branch current, a
       copy of the loop's second branch with twice its resistor (the loop's
       own headroom), a cascoded unit copy of a source output into 813 um of
       rppd that puts the top of C2's range across it, counted as up only
       while it delivers 85 % of the reference current, and a copy of the
       comparator's input stage with its gates on that replica's drain,
       counted as up only while it carries 85 % of its tail current.
     - Powerup bench with the core extracted (``signoff sim
       signoff/kauri.toml powerup``): before the comparator copy, 8 wrong bits
       after rdy at ff_hot, because a slice's first compare at 0.92 V did not
       resolve and the slice locked (C7). With it, 0 wrong bits at the four
       corners in separate runs, and bgood rises at 0.96 V at ff_hot instead
       of 0.79 V. CI at 0ae20dc: 0 at typ and ss_cold and a time-step stop at
       ff_hot, listed. CI at 168a3d1 (vntol 1e-5, bgood through two
       inverters): 0 at all four corners. The crossings: see C3.
   * - R14
     - rdy on the first decided bit would present loads that were never
       integrated, and a trip at half current cannot show settling.
     - blocks wake and powerup_errors if built as stated
     - rdy stays on the fourth decided bit of slice b after the release, and
       the reason is written beside that counter in the phase generator. The
       clear does not yet reset the dump unit or park output 1, because
       kauri_src was drawn unchanged; that part is listed as clear_park in the
       pending list.
     - Wake bench, core extracted, ``signoff sim signoff/kauri.toml wake``:
       1.211 us (typ), 1.294 us (ss_cold), 1.128 us (ff_hot), 1.335 us
       (ss_hot_low), no error after rdy, in separate runs before the
       reference's longer pull-up and the source's guarded routing. CI at
       0ae20dc: 1.128 us at ff_hot and time-step stops at the other three
       corners. CI at 168a3d1: 1.211 us (typ, ss_cold), 1.294 us
       (ss_hot_low), no error after rdy, and a time-step stop at ff_hot,
       listed as unmet (C11). ``make wake12`` (12 MHz, ss_cold,
       every case held more than 3 us after release): wake_us 0.815, no
       error after rdy (the 12 MHz wake page).
   * - R15
     - The headroom fix must hold at every corner, and a cut in current per
       unit would slow the preamp past 15 ns.
     - blocks two project rows
     - Input units widened at constant current, with the tail in weak
       inversion. On the schematic, 96 um by 0.5 um in 4 um fingers met both
       rows at ss_hot_low (+57.7 mV, -1.6 %) and typ. ss_cold reached at most
       +7.4 mV in three attempts (a note in doc/failures). The widened units
       were then drawn as 4 um single-finger devices and met both rows at
       typ, ff_hot and ss_hot_low extracted, but made the whole-receiver
       benches overrun their 12 minutes, so the product keeps the landed
       current density (a note in doc/failures). For the threshold sigma
       (C10) the input units became one 8 um by 1 um finger at 1.6 uA each
       with four 8 um tail units, which leaves the headroom as it was.
     - Headroom bench, ``signoff sim signoff/kauri.toml headroom``, which now
       reads a replica of the tail unit and so runs on the extracted slice:
       rows headroom_margin and headroom_current miss on the landed slice and
       are listed. Highest V_C2 of the rx bench (``c2_max_v``): 0.661 V
       (typ), 0.344 V (ss_cold), 0.988 V (ff_hot), 0.800 V (ss_hot_low), the
       ff_hot value from slice a in the preamble (the crossings page).
   * - R16
     - A switched logic rail floats in power-down where header and logic
       leakage balance.
     - blocks powerdown_latches
     - An NMOS clamp on pd holds the switched rail of the phase generator, and
       a second one the switched rail of the Schmitt trigger's output stages,
       at vss. Every phase net, dout, rdy and dclk is clamped low on pd.
     - Powerdown bench: latch_worst_mv at most 0.015 mV at ff_hot and at ff,
       1.08 V (project row powerdown_latches_low_supply), and in CI at four
       corners.
   * - R17
     - The c1 and c2 nets between source and slices were undrawn with 2:1
       estimates; a real route would move the threshold.
     - costs margin, unseen by signoff
     - The slices abut the source's c1 and c2 pins, every c1 wire is drawn as
       two copies of the c2 wire, and C1's joining wire runs over C2. The
       estimated loads on c1a, c1b, c2a and c2b are gone from the top netlist
       and the threshold bench. Extracted, c1 and c2 of the slice carry 22.14
       and 10.77 fF to vss, and of the source 2.64 and 1.32 fF.
     - Threshold bench, nominal, five bisection trials (0.094 % steps),
       ``signoff sim signoff/kauri.toml threshold --samples 0``: +0.094 % on
       the schematic and +0.094 % with both cells extracted at typ, -0.094 %
       at ss_cold, +0.094 % at ff_hot and +0.656 % at ss_hot_low extracted.
       The first drawing gave -1.41 % (latch nodes) and then -0.469 % (the
       source's cascode nodes x1 and x2 beside the steering nets, C5); both
       were mended (a note in doc/failures). core_decode: 0 errors at four
       corners.
   * - R18
     - Model agreement spends margin on the search resolution, the staircase
       and the missing flip-flop delay.
     - costs margin
     - Waits for the model.
     - Not run: the model is not built.
   * - R19
     - With gate-level logic kept, the powerup bench alone was estimated at 16
       minutes a corner.
     - minor
     - Every bench carries a 12 minute limit a corner. The wake bench runs one
       receiver three times: two release sequences with the d_cosim logic on
       the pattern and its complement, and the edge release of the pattern
       with gate-level logic. rx runs at reltol 1e-3 with 10 aF from every
       node to ground and 12 preamble bits.
     - CI: wall time, CPU time and the longest bench are in the README.
   * - R20
     - The Schmitt trigger's power-down current comes from its footer and
       always-on drivers, not its header.
     - minor
     - The Schmitt trigger's output stages and the phase generator sit on
       rails switched off in power-down.
     - Powerdown bench at ff_hot with a zero-volt source in each block's
       supply: Schmitt trigger 63.5 nA before and 13.0 nA after, phase
       generator 325.6 nA before and 5.5 nA after, total 516.6 nA before and
       146.9 nA after (a note in doc/failures). Row powerdown_current in CI.
   * - R21
     - The preamp's diode loads hold the pair's drains at 0.45 to 0.5 V, so
       with inputs at 0.1 V the pair is near triode.
     - costs margin, stretch row
     - None yet. The case is kept as the project rows floor_current and
       floor_gain at ss_cold.
     - Headroom bench at ss_cold, landed slice on the schematic: tail current
       +4.3 % and preamp gain -23 % at 0.10 V against 0.40 V, -3.4 % at
       0.20 V. floor_gain is listed as unmet.
   * - C1
     - powerdown_current at ff_hot was 517 nA against 500 nA.
     - blocks a binding row
     - Switched rails for the logic and the Schmitt trigger's output stages
       (R16, R20).
     - Powerdown bench: 146.9 nA at ff_hot and 123.3 nA at ff, 1.08 V (project
       row powerdown_current_low_supply); CI at four corners.
   * - C2
     - CI took 70 minutes on 8 cores, about 450 core-minutes, set by four wake
       runs of about 45 minutes each.
     - the 45 minute bound for CI
     - R19, and threshold and power decks kept as landed. A staircase
       threshold deck was tried and stopped after 12 minutes at ss_cold and
       ss_hot_low, so the five-trial bisection stays.
     - CI, in the README.
   * - C3
     - The corners alone do not show the blocks at the crossings of the
       supply and temperature ranges.
     - closes the corners
     - ``make crossings`` runs each block's shortest bench at four crossings
       from crossings/kauri.toml.
     - ``make crossings`` at commit 09372b2: edge and powerdown met at all
       four crossings; at ss_cold_high and ff_cold_high_wcs every bench with
       kauri_ref failed, because bgood toggled (C8). After that fix, startup
       met at all four; threshold, rx and powerup at ss_cold_high still gave
       no figure (operating point, time step, time-out), and the rest was not
       rerun. ``make crossings`` at 663034b: every bench met its rows at
       ff_hot_low, ff_cold_high_wcs and ss_cold_low_bcs, except headroom at
       ff_hot_low and ss_cold_low_bcs; at ss_cold_high rx decoded with no
       error and edge and powerdown met, while startup, threshold and
       headroom found no operating point and powerup stopped on the time
       step (the crossings page).
   * - C4
     - At ss_hot_low the wake bench's edge release fell 0.08 ns after the pin
       edge instead of 0.2 ns before it (release_lead_ns 166.59, one period
       late), because the kit inverter that drives pd is slower there.
     - weakens the wake row at one corner
     - None yet: the release instant is fixed in time and not placed from the
       pin edge at each corner.
     - Wake bench at ss_hot_low, ``signoff sim signoff/kauri.toml wake
       --corner ss_hot_low``: release_lead_ns 166.59; at ff_hot 0.0749.
   * - C5
     - In the drawn source the steering nets pd2 and p2a ran beside the
       cascode source nodes x1 and x2 with about 5 fF each, and each output-2
       edge kicked a few fC into the connected capacitor.
     - costs margin
     - Grounded tracks beside x1, x2 and pd2, as beside out1 and out2.
     - Threshold bench at typ with groups of extracted capacitors deleted,
       then with the guarded layout: -0.469 % before, +0.094 % after, equal to
       the schematic.
   * - C6
     - A widened input pair changes the gate load that the source's dump unit
       must copy; left at the old load it moved the drawn threshold to
       -1.41 % (typ) and -2.16 % (ss_hot_low).
     - costs margin
     - Only with the widened pair, which is not kept. The dump load was
       sized with it (68 um by 0.5 um), and returned with the landed slice.
     - Threshold bench, ``--samples 0``, with 4, 68 and 96 um dump loads (a
       note in doc/failures).
   * - C7
     - A compare window that ends with the latch unresolved leaves the slice's
       capacitors charged; the next integration takes the inputs above the
       comparator's range, and the slice stays locked until pd.
     - blocks decode after a supply dip or a compare beyond the input range
     - At power-up, bgood's comparator copy (R13). In operation, a floor sink
       of 0.4 uA on each latch node, mirrored from a copy of the tail bias, so
       that the latch resolves and the reset comes with the pair starved (a
       note in doc/failures).
     - Powerup bench at ff_hot (8 wrong bits before the comparator copy, 0
       after). Threshold bench at ss_hot_low, sample 17, core extracted:
       before the floor sinks slice b locked with both capacitors at 1.065 V
       and the sample had no value; with them every sample at the four
       corners has one (``signoff sim signoff/kauri.toml threshold``).
   * - C8
     - At 1.32 V and -40 C the reference's sense pull-up came close to the
       branch current, so the start-up kick and bgood toggled for the whole
       run.
     - blocks the receiver at the cold, high-supply crossings
     - The pull-up's length went from 20 to 40 um.
     - Startup bench at the four crossings and the four corners: 0.568 to
       0.703 us, no stop (a note in doc/failures).
   * - C9
     - CI spent about 5 minutes at the end on the planted fault's rx run at
       typ and about 6 minutes on the drawn core's configuration after the
       receiver's.
     - the 45 minute bound for CI
     - The planted circuit fault is now a slip in kauri_st caught by
       edge_delta, and the core's sign-off runs beside the receiver's on two
       cores.
     - CI, in the README.
   * - C10
     - threshold_sigma missed at ss_cold (0.806 %) and ss_hot_low (0.656 %):
       the spread came from the source's output ratio, the comparator's
       loads and sinks, and its input units, in that order at typ.
     - blocks a binding row
     - Source mirror units 6 um by 4.5 um (were 5 by 3); comparator tail,
       input units, loads and sinks at twice the current and width, the dump
       load at the new input unit's size (a note in doc/failures).
     - Copies of a threshold run with mismatch in one group of devices at a
       time (8 seeds), then CI at cfdb83b, core extracted, 20 samples:
       0.312 (typ), 0.441 (ss_cold), 0.278 (ff_hot), 0.375 % (ss_hot_low).
   * - C11
     - The wake bench stopped on the time step at typ, ss_cold and ss_hot_low
       and the powerup bench at ff_hot in the CI run at 0ae20dc; ngspice gave
       no cause.
     - blocks the wake and powerup_errors rows
     - vntol=1e-5 in the wake and powerup decks; on the gate-level run at
       ss_hot_low gmin, abstol, itl4, maxord, KLU and reltol 1e-3 did not
       help. After the comparator change the gate-level run at ss_hot_low
       stopped again as bgood rose; bgood now leaves the reference through
       two inverters, so that the phase generator's clear is released by a
       sharp edge (a note in doc/failures).
     - Copies of the stopped runs with vntol 1e-5 ran to the end at typ,
       ss_hot_low (wake) and ff_hot (powerup); ss_cold was not rerun alone.
       With the two inverters, ``signoff sim`` at 663034b: wake 1.211 us
       (typ, ss_cold) and 1.294 us (ss_hot_low), no error after rdy, and a
       time-step stop at ff_hot in the d_cosim run on the complement, listed;
       powerup 0 wrong bits at typ, ss_hot_low and ff_hot.

Review of the drawn core
------------------------

A reading of the receiver with the slice and the source drawn added R22 to
R28, from a clean-clone CI run, the netlists, the pending list and slice a's
waveforms at ss_hot_low. R26 (the next power step) and R27 (the widened pair
drawn as multi-finger devices) wait for the model and are not entered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - R22
     - The wake row had no figure at ff_hot: the d_cosim run on the
       complement stopped on the time step at 6.27 us in every CI run since
       cfdb83b, and stretch_12mhz stopped the same way at 5.61 us.
     - blocks wake
     - A copy of the stopped run with every node saved showed the step
       growing to 510 and 635 ps through the pin's 2 ns edge, then kauri_st's
       node x snapping from 1.31 to 0.97 V in a 140 ps step while nb fell
       through xn1 and xn2 and pb followed as xp3 turned on. Newton failed
       there within its 100 iterations, and every shorter retry started from
       the failed iterate (NaN). No node of kauri_st lacks a DC path at that
       instant, so the mend is in the d_cosim wake decks: trtol kept at 1,
       300 Newton iterations a step (itl4) and a 10 ns step cap, each with its
       reason beside it. Other settings moved the stop to another trip, so
       the settings are kept only as a set that runs at every corner. The
       wake bench is split into wake, wake_complement and wake_gates, one
       ngspice run each, the two new ones with project rows at 3 us.
     - ``signoff sim signoff/kauri.toml wake wake_complement wake_gates``,
       one corner a run: every run goes through at the four corners, wake
       1.211, 1.044, 1.127, 1.294 us, wake_complement 1.168, 1.211, 1.001,
       1.211 us, wake_gates 1.001, 1.168, 1.001, 1.168 us (typ, ss_cold,
       ff_hot, ss_hot_low), no error after rdy. CI on a clean clone of
       d476bc7: wake 1.211, 1.044, 1.127, 1.294 us, wake_complement 1.168,
       1.211, 1.001, 1.211 us, wake_gates 1.001, 1.168, 1.001, 1.168 us, no
       error after rdy.
       stretch_12mhz at ff_hot still stops at 5.614 us, also with itl4 300,
       and is printed as a stop (it gates nothing).
   * - R23
     - CI needed 240 core-minutes, the whole 120-minute limit on a 2-core
       machine before the model and the logic are added.
     - blocks later landings on a small machine
     - The wake bench is three benches, the power deck runs on KLU, the
       wake deck on the pattern carries a 100 fC charge tolerance and 1000
       Newton iterations a step, and the threshold search takes four trials
       a sample where it took five, with the operating point straight from
       gmin stepping. In the rx run 88 % of the time is device
       evaluation, and about 70 % of the time points fall at the pin edges.
       The threshold search runs in one transient a sample, after a longer
       lead, with 25 % less time over the 80 samples. Every looser setting
       that cuts the whole-receiver runs (a charge tolerance of 100 or 50 fC,
       trtol above 1, wider step caps) stopped some run on the time
       step: after a failed Newton try every retry starts from the failed
       iterate, which holds NaN. Each is recorded with its figures on the
       page CPU time of the CI run.
     - CI on a clean clone of af9420d: 229.1 core-minutes, 2397 s; of
       d476bc7: 288.3 core-minutes, 2469 s, threshold ss_cold sample 16
       stopped at 100 fC (reverted); of 5c1f5c0, with the longest project rows
       first: 319.5 core-minutes, 2530 s, longest run 585 s; of the four-trial
       threshold deck (a revision not in the history), with 320 threshold trials instead of 400 and the same thresholds: 330.0
       core-minutes, 2621 s, longest run 709 s (rx at ss_cold), on a machine
       that ran the same rx runs 12 % slower than at 5c1f5c0; of the first revision
       with the threshold search in one transient (not in the history either): 299.7 core-minutes,
       2392 s, threshold 67.1 core-minutes against 100.2, longest run 636 s
       (rx at ss_hot_low); of a508f19, with the same decks, on a machine
       that ran them about 30 % faster: 215.3 core-minutes, 1761 s, longest
       run 468 s (powerup at ff_hot). The aim of 150 core-minutes is not met
       (pending row ci_time).
   * - R24
     - The rx bench's highest V_C2 included slice b's first load after the
       release, which follows no capacitor reset.
     - minor
     - The rx bench also prints c2_ready_max_v, the highest V_C2 on either
       slice after rdy rises, and ready_us.
     - rx at 4 %, 6 MHz, one run a corner: c2_ready_max_v 0.415 (typ), 0.254 (ss_cold), 0.623 (ff_hot), 0.543 V (ss_hot_low).
   * - R25
     - At the crossing ss, 1.32 V, -40 C the startup, threshold and headroom
       benches found no operating point, and at the four corners the
       startup and threshold benches reached theirs only through ngspice's
       transient fallback, which can leave a loop or a latch in any state.
     - costs confidence in the start-up proof
     - Reduced copies of the decks showed two things. The startup bench
       fails on its supply-ramp case, whose reference sits at 0 V with no
       bias at time zero. The headroom bench fails with the reference and
       the slice together, though each converges alone, and no single node
       or loop was found behind it. Both converge with 1 TOhm from every
       node to ground (rshunt), as the threshold deck already had, so the
       startup and headroom decks now carry it (the crossings page).
     - ``signoff sim crossings/kauri.toml startup headroom`` at the four
       corners and ss_cold_high: every operating point by gmin stepping, no
       transient fallback, figures at the four corners equal to CI at
       cfdb83b; at ss_cold_high startup_us 0.629 us and a tail margin of
       +123.2 mV. The threshold deck converged at ss_cold_high by gmin
       stepping in each trial (-0.281 %).
   * - R28
     - ``make layout`` in a fresh clone exited with status 2: the rx bench at
       its end found no d_cosim model of the phase generator, because the
       target built the drawings alone.
     - blocks a make target that the specification names
     - ``make layout`` depends on ``make build``, which builds the d_cosim
       model, the gate-level netlist and the drawings.
     - ``make layout`` in a fresh clone of 889490a with an empty HOME: SIGNOFF
       PASS for core.toml, the core bench at typ errors = 0 extracted, the rx
       bench at typ 0 bits in each of its rows, exit status 0 after 708 s.
   * - R43
     - C1 ends at 0.2315 V at ss_cold, below 0.25 V.
     - costs margin
     - None kept: a current on U_T / R lifts ss_hot_low past the comparator's
       input range (failure note, C1 end voltage).
     - rx rows c1_end_low (listed) and c1_end_high.
