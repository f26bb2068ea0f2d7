Crossings
=========

CI judges the receiver at the four corners of signoff/kauri.toml. The
specification's ranges (1.08 to 1.32 V, -40 to 85 C) also allow other
combinations of process, supply, temperature and passives, in which one pulls
against another. These crossings
are defined in crossings/kauri.toml, which includes signoff/kauri.toml, and are
run outside CI. No row of CI is judged at them.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 12 15 33

   * - crossing
     - process
     - supply
     - temperature
     - res, cap, hbt
     - what is crossed
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
     - slow and cold transistors at the highest supply
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - fast and hot transistors, most leakage, at the lowest supply
   * - ff_cold_high_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs
     - fast transistors against high-value resistors and capacitors
   * - ss_cold_low_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - slow transistors against low-value resistors and capacitors

Running the crossings
---------------------

``make crossings`` runs each block's shortest bench once at every crossing:
edge, startup, headroom, threshold, powerdown, powerup and rx. Each run is one
``signoff sim`` on one core::

    signoff sim -j 1 crossings/kauri.toml BENCH --corner CROSSING --samples 0 --out OUT/BENCH.CROSSING

``--samples 0`` leaves out the threshold sigma row, so the threshold bench runs
its nominal search alone. rx is held at ``--at alpha_pct=4 --at f_mhz=6``,
because its stretch rows would otherwise add runs at 2 % and at 12 MHz.
powerdown is held at the crossing's own supply (``--at vdd=...``), because its
low-supply rows would otherwise add a run at 1.08 V. ``CROSSINGS_JOBS`` sets how
many runs go side by side (3 by default) and ``CROSSINGS_OUT`` the folder
(build/crossings by default). Each run's lines go to ``BENCH.CROSSING.log`` and
the figures of all of them to ``summary.txt``.

Every run simulates the core extracted: kauri_slice and kauri_src are Magic's
extraction of the drawn cells, while kauri_st, kauri_ref and the kit cells are
schematics. The phase generator is the d_cosim model in rx and the gate-level
netlist in edge, powerdown and powerup.

Figures at a9eed5d
------------------

The runs below were made on a clean clone of commit a9eed5d with an empty
HOME, by ``make crossings`` (three runs side by side), which took 2016 s with
other simulations sharing the machine for its first quarter hour. Figures are
from the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - bench
     - ss_cold_high
     - ff_hot_low
     - ff_cold_high_wcs
     - ss_cold_low_bcs
   * - edge: delta_ns, ck_margin_ns
     - -0.032, 1.098 (met)
     - -0.073, 1.872 (met)
     - -0.057, 0.888 (met)
     - -0.132, 1.653 (met)
   * - startup: startup_us
     - 0.629 (met)
     - 0.571 (met)
     - 0.613 (met)
     - 0.698 (met)
   * - threshold, nominal: threshold_pct
     - +0.094
     - +0.656
     - +0.094
     - +0.469
   * - headroom: tail_margin_mv, tail_current_error_pct
     - +123.2, -3.9 (met)
     - -26.5, -6.7 (both missed)
     - +211.4, -3.0 (met)
     - -81.4, -69.6 (both missed)
   * - headroom: floor_current_error_pct, floor_gain_error_pct
     - +2.6, -23.3
     - +1.6, -94.2
     - +2.2, -43.6
     - +4.6, -28.4
   * - powerdown at the crossing's supply: idd_na, latch_worst_mv
     - 2.5, 0.0002 (met)
     - 160.5, 0.022 (met)
     - 11.7, 0.0056 (met)
     - 2.1, 0.0001 (met)
   * - powerup: errors_after_rdy
     - none: stopped on the time step at 6.54 us (node pin)
     - 0 (met)
     - 0 (met)
     - 0 (met)
   * - rx at 4 %, 6 MHz: errors, c2_max_v
     - 0, 0.302 V (met)
     - 0, 0.708 V (met)
     - 0, 0.408 V (met)
     - 0, 0.390 V (met)
   * - rx at 4 %, 6 MHz: c1_end_min_v, c1_end_max_v
     - 0.2568, 0.2615 V (met)
     - 0.5381, 0.5424 V (met)
     - 0.2805, 0.2853 V (met)
     - 0.3432, 0.3484 V (met)

floor_current and floor_gain are judged at ss_cold only; their figures at the
crossings are printed for reference. C1 ends inside the specification's 0.25
to 0.6 V at every crossing; ss_cold_high is the lowest, 7 mV above the window,
with the slow and cold transistors at the highest supply.

Operating point at ss_cold_high
-------------------------------

The startup, threshold and headroom benches start from an operating point, and
at ss_cold_high ngspice found none: gmin stepping, source stepping and the
transient fallback all failed. The same decks converged at ss and -40 C with
1.08 V, and failed there at 1.2 V as well as at 1.32 V. Copies of the decks,
reduced to an operating point at ss_cold_high, located the failure:

- Startup bench: the supply-ramp case, whose supply is at 0 V at time zero,
  makes the operating point fail. Without that case, or with its supply held
  at 1.32 V, the same deck converged by gmin stepping. Every node of that copy
  of the reference sits between unbiased devices at 0 V.
- Headroom bench: the reference with diode loads converged alone, and the
  slice converged alone when fed from a current source. The two together
  failed, also with 1 TOhm from every node of the slice alone, or of the
  reference alone, to ground.

No single node or loop was found that explains the headroom case. At ss and
-40 C the leakage of off devices, the only path of a node such as a stack
node between two off devices, is at its smallest, and the failure depends on
the supply. 1 TOhm from every node to ground (ngspice's rshunt, 1.3 pA at
most) gives each node a path. With it both decks converged by
gmin stepping at ss_cold_high and at the four corners of CI, with no transient
fallback, and their figures at the four corners did not move against the CI
run at cfdb83b (startup_us 0.596, 0.703, 0.568, 0.610 at typ, ss_cold, ff_hot,
ss_hot_low, all headroom figures equal to the digits printed). At
ss_cold_high startup_us is 0.629 us, and the headroom bench gives a tail
margin of +123.2 mV with a tail current error of -3.9 %. These runs were made
with ``signoff sim -j 2 crossings/kauri.toml startup headroom --corner
typ,ss_cold,ff_hot,ss_hot_low,ss_cold_high --samples 0`` on the core
extracted. Note that rshunt is no general cure: the reference alone with
diode loads converged at ss_cold_high without it and failed with it. The
threshold deck of 796975d, which has rshunt, converged by gmin stepping at
ss_cold_high in each of its five trials and gave -0.281 % (``signoff sim -j 1
crossings/kauri.toml threshold --corner ss_cold_high --samples 0``).

Earlier figures (commit 09372b2)
--------------------------------

All runs below were made at commit 09372b2 with
``make crossings CROSSINGS_JOBS=2 CROSSINGS_OUT=build/cross/crossings``, which
took 39 min 12 s of wall time with other simulations sharing the machine. The
time column is the wall time of the one run.

.. list-table::
   :header-rows: 1
   :widths: 12 10 16 24 12 14 8

   * - block
     - bench
     - crossing
     - figure
     - limit
     - result
     - time
   * - kauri_st, phase generator
     - edge
     - ss_cold_high
     - delta_ns -0.032, ck_margin_ns 1.098
     - ±0.25 ns, ≥ 0.05 ns
     - met
     - 103 s
   * -
     - edge
     - ff_hot_low
     - delta_ns -0.073, ck_margin_ns 1.872
     - ±0.25 ns, ≥ 0.05 ns
     - met
     - 65 s
   * -
     - edge
     - ff_cold_high_wcs
     - delta_ns -0.057, ck_margin_ns 0.888
     - ±0.25 ns, ≥ 0.05 ns
     - met
     - 66 s
   * -
     - edge
     - ss_cold_low_bcs
     - delta_ns -0.132, ck_margin_ns 1.653
     - ±0.25 ns, ≥ 0.05 ns
     - met
     - 116 s
   * - kauri_ref
     - startup
     - ss_cold_high
     - none: stopped on the time step at 14.70 us (node xramp.pd)
     - ≤ 2 us
     - not measured
     - 117 s
   * -
     - startup
     - ff_hot_low
     - startup_us 0.562
     - ≤ 2 us
     - met
     - 36 s
   * -
     - startup
     - ff_cold_high_wcs
     - none: stopped on the time step at 21.46 us (node xpd0p3.xref.sxb)
     - ≤ 2 us
     - not measured
     - 262 s
   * -
     - startup
     - ss_cold_low_bcs
     - startup_us 0.676
     - ≤ 2 us
     - met
     - 37 s
   * - kauri_slice
     - headroom
     - all four
     - none: ngspice error, no such device n.xslice.xt1 (and six more)
     - tail margin ≥ 50 mV, currents and gain ±5 %
     - not measured
     - 3 to 7 s
   * - kauri_src, kauri_slice
     - threshold
     - ss_cold_high
     - none: no bracket, the bit decided zero at duty 0.53
     - inside the ±3 % search
     - missed
     - 167 s
   * -
     - threshold
     - ff_hot_low
     - threshold_pct +0.094
     - inside the ±3 % search
     - met
     - 75 s
   * -
     - threshold
     - ff_cold_high_wcs
     - none: no bracket, the bit decided one at duty 0.47
     - inside the ±3 % search
     - missed
     - 189 s
   * -
     - threshold
     - ss_cold_low_bcs
     - threshold_pct -0.469
     - inside the ±3 % search
     - met
     - 72 s
   * - receiver
     - powerdown
     - ss_cold_high
     - idd_na 1.88, latch_worst_mv 0.0001
     - ≤ 500 nA, ≤ 50 mV
     - met
     - 79 s
   * -
     - powerdown
     - ff_hot_low
     - idd_na 120.2, latch_worst_mv 0.015
     - ≤ 500 nA, ≤ 50 mV
     - met
     - 82 s
   * -
     - powerdown
     - ff_cold_high_wcs
     - idd_na 8.39, latch_worst_mv 0.006
     - ≤ 500 nA, ≤ 50 mV
     - met
     - 80 s
   * -
     - powerdown
     - ss_cold_low_bcs
     - idd_na 1.75, latch_worst_mv 0.0001
     - ≤ 500 nA, ≤ 50 mV
     - met
     - 69 s
   * - receiver
     - powerup
     - ss_cold_high
     - none: stopped on the time step at 4.87 us (node pin)
     - 0 bits after rdy
     - not measured
     - 230 s
   * -
     - powerup
     - ff_hot_low
     - errors_after_rdy 1, powerup_us 3.05 (the whole record)
     - 0 bits after rdy
     - missed
     - 467 s
   * -
     - powerup
     - ff_cold_high_wcs
     - errors_after_rdy 5, powerup_us 3.05 (the whole record)
     - 0 bits after rdy
     - missed
     - 559 s
   * -
     - powerup
     - ss_cold_low_bcs
     - errors_after_rdy 0, powerup_us 1.20
     - 0 bits after rdy
     - met
     - 394 s
   * - receiver
     - rx
     - ss_cold_high
     - errors 31, rdy never asserted
     - 0 bits
     - missed
     - 325 s
   * -
     - rx
     - ff_hot_low
     - none: stopped on the time step at 10.16 us (cause unrecorded)
     - 0 bits
     - not measured
     - 309 s
   * -
     - rx
     - ff_cold_high_wcs
     - errors 31, rdy never asserted
     - 0 bits
     - missed
     - 387 s
   * -
     - rx
     - ss_cold_low_bcs
     - errors 0
     - 0 bits
     - met
     - 368 s

The nominal threshold has no limit of its own. The search spans 47 % to 53 %
duty, and a run that finds no change of decision inside it gives no figure.
The headroom bench reads the comparator's tail and input devices by instance
name, which the extracted slice does not keep, so it has no figure on the
drawn slice at any corner. This is a fault of the bench, not a result of the
crossings.

Misses
------

The receiver fails at both cold crossings with the highest supply
(ss_cold_high and ff_cold_high_wcs), whichever the process and passives. There
rx decodes nothing (rdy stays low), the threshold search finds no bracket, the
reference's start-up bench stops on the time step, and power-up either stops on
the time step or gives 5 wrong bits after rdy. Every failing bench contains
kauri_ref, and its own bench stops at both. A copy of the rx deck that also
saved the reference's bgood output was run once at each of the two crossings
(same commit, same options). bgood did not settle after the release of pd: it
toggled 64 times at ss_cold_high (about every 0.21 us) and 93 times at
ff_cold_high_wcs (about every 0.1 to 0.19 us) until the end of the run, and
rdy stayed low. At ss_cold_high slice a's C1 and C2 rose to within 20 mV of
the supply by 5.2 us and slice b's stayed near 0 V. At ff_cold_high_wcs all
four stayed below 12 mV. Why bgood toggles is not found, and no circuit was changed.

At ff_hot_low, power-up gives one wrong bit after rdy (the powerup row is
already listed as missed at ff_hot, where CI with the core extracted gave
8 bits), and the rx run stops on the time step at 10.16 us.

Highest C2 voltage
------------------

The rx bench prints ``c2_max_v``, the highest voltage on either slice's C2
(nets c2a and c2b of the receiver) over the whole run, and the two slices'
own maxima as ``c2a_max`` and ``c2b_max``. All runs are at 4 % and 6 MHz, with
the core extracted, at commit 09372b2. The signoff corners were run one at a
time with::

    signoff sim -j 1 signoff/kauri.toml rx --corner CORNER --at alpha_pct=4 --at f_mhz=6 --out build/cross/rx_CORNER

and the crossings by ``make crossings`` as above.

.. list-table::
   :header-rows: 1
   :widths: 18 12 20 20 10 10

   * - corner
     - c2_max_v
     - slice a (at)
     - slice b (at)
     - errors
     - time
   * - typ
     - 0.661 V
     - 0.661 V (0.83 us)
     - 0.426 V (12.01 us)
     - 0
     - 362 s
   * - ss_cold
     - 0.344 V
     - 0.258 V (1.18 us)
     - 0.344 V (1.02 us)
     - 0
     - 421 s
   * - ff_hot
     - 0.988 V
     - 0.988 V (0.83 us)
     - 0.643 V (12.01 us)
     - 0
     - 443 s
   * - ss_hot_low
     - 0.800 V
     - 0.800 V (0.85 us)
     - 0.559 V (12.01 us)
     - 0
     - 425 s
   * - ss_cold_high
     - 1.324 V
     - 1.324 V (8.08 us)
     - 0.010 V (0.23 us)
     - 31
     - 325 s
   * - ff_hot_low
     - 0.877 V, to the stop at 10.16 us
     - 0.877 V (0.84 us)
     - 0.590 V (6.00 us)
     - none
     - 309 s
   * - ff_cold_high_wcs
     - 0.011 V
     - 0.011 V (0.20 us)
     - 0.011 V (0.20 us)
     - 31
     - 387 s
   * - ss_cold_low_bcs
     - 0.538 V
     - 0.538 V (0.84 us)
     - 0.381 V (12.02 us)
     - 0
     - 368 s

pd is released at 100 ns and the pattern starts at 2.4 us. At typ, ff_hot,
ss_hot_low, ff_hot_low and ss_cold_low_bcs, slice a's highest C2 comes about
0.75 us after the release, in the preamble, and stands 0.16 to 0.35 V above
slice b's highest, which comes in the pattern. The highest value of the four
signoff corners is therefore at ff_hot (0.988 V), not at ss_hot_low. The
ss_cold_high and ff_cold_high_wcs values come from runs that decoded nothing
and are no figure of the working receiver. The ff_hot_low value covers the run
up to its stop only.

Reruns after the reference and slice changes
--------------------------------------------

The figures above are from the circuit at commit 09372b2. Since then the
reference's branch-current sense has a 40 um pull-up (it toggled bgood at
1.32 V and -40 C, see the note in doc/failures), bgood waits for a copy of the
comparator's input stage, the slice's input pair is widened and the source's
routing and dump load changed. Only the benches below were run again at the
crossings, each as ``signoff sim -j 1 crossings/kauri.toml BENCH --corner
CROSSING --samples 0`` (rx with ``--at alpha_pct=4 --at f_mhz=6``). The
startup runs were made at commit e0759eb, before the slice was widened and
before bgood's comparator copy was scaled to it. The other runs were made at
commit 734abe6, two at a time beside a CI run, with the widened comparator
pair that the product no longer has (see the note on the widened pair left
out), so they are no figure of the present slice. The rest of the table above
has not been rerun on the present circuit.

.. list-table::
   :header-rows: 1

   * - bench
     - crossing
     - result
   * - startup
     - ss_cold_high
     - startup_us 0.629, met (2 us)
   * - startup
     - ff_cold_high_wcs
     - startup_us 0.613, met
   * - startup
     - ss_cold_low_bcs
     - startup_us 0.698, met
   * - startup
     - ff_hot_low
     - startup_us 0.571, met
   * - threshold
     - ff_cold_high_wcs
     - threshold_pct -0.469
   * - threshold
     - ss_cold_high
     - no figure: the operating point failed (time step too small)
   * - powerup
     - ss_cold_high
     - no figure: stopped on the time step at 4.94 us (node pin)
   * - rx
     - ss_cold_high
     - no figure: not finished within the bench's 12 minutes, with a CI run
       sharing the machine
   * - rx
     - ff_cold_high_wcs
     - no figure: not finished within the bench's 12 minutes, with a CI run
       sharing the machine
