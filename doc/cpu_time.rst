CPU time of the CI run
======================

CI must fit a design machine with two cores, where the whole run has 120
minutes: the aim is 150 core-minutes and 30 minutes on 8 cores, with no
single ngspice run over 8 minutes. This page records where the time goes, each
change made for it with its times and figures before and after, and the
settings tried and not kept. Times are wall-clock seconds of one ngspice run
unless a page says otherwise; "side by side" means other runs shared the 8
cores at the time, which lengthens every run.

Where the time goes
-------------------

Measured on the rx bench at typ, 4 %, 6 MHz, core extracted, alone on an
idle machine (``signoff sim signoff/kauri.toml rx --corner typ``): 454 s for
13.7 us of circuit time in 42,902 time points. A copy of the same run folder
cut at 5 us, with ngspice's ``rusage all``, gave:

- 88 % of the analysis time in loading the devices (123.7 of 139.8 s): the
  PSP 103 transistors through OSDI, about 1.9 ms a Newton iteration for the
  whole receiver (1472 equations). Factoring and solving took 8 %.
- 4.3 Newton iterations a time point, and a quarter of all time points
  rejected (4875 of 19,985), all by the truncation-error test: a higher
  Newton limit (``itl4``) and the KLU solver left the counts as they were.
- In quiet stretches the 1 ns step cap that the print step sets gives one
  point a nanosecond; each pin edge takes 150 to 200 points within about
  15 ns (the Schmitt trigger's trip, the phase generator's 70 ps edges, the
  slices' switches and latches). About 70 % of the points fall in those
  windows.

One trial of the threshold bench (typ, sample 1) took 1200 Newton iterations
for its operating point (gmin stepping) and 5500 for its transient, in 1700
time points: about 150 in the 3 us lead and 110 at each of the eight phase
edges.

The speed of the machine varies. The 2.6 us copy of the rx run described
below took 71 s alone and 93 to 100 s with six other copies beside it on the
8 cores at 14:45 on 2026-12-24, and 66 s alone and 64 to 68 s with seven
others at 16:45. The same rx run at typ took 454 s alone at 14:33 and 583 s
in CI at 16:00 (d476bc7), beside nine other runs. The core-minutes that CI
prints move with it: 229.1 at af9420d, 288.3 at d476bc7.

Changes kept
------------

.. list-table::
   :header-rows: 1

   * - change
     - run compared
     - before
     - after
   * - the wake bench split into three benches (wake, wake_complement,
       wake_gates), each a project row where it is not the specification's
     - CI, every corner
     - one bench of three runs one after another, 544 s at typ (CI at 796975d)
     - three runs side by side, 222 to 313 s each (CI at af9420d), wake_us
       1.211 (typ), 1.044 (ss_cold), 1.127 (ff_hot), 1.294 us (ss_hot_low) on
       the pattern. The split shortens the wall time, not the CPU time
   * - power deck on KLU
     - power at typ
     - 456 s, 67.7223 uW
     - 370 s, 67.7235 uW
   * - wake deck (pattern): charge tolerance 100 fC, Newton limit 1000
       (``itl4``, was 300)
     - wake at typ, side by side
     - 350 s, wake_us 1.2110 us
     - 185 s, wake_us 1.2106 us; at ss_cold, ff_hot and ss_hot_low the same
       figures as in CI at af9420d (1.044, 1.127, 1.294 us). In CI at d476bc7
       the four runs took 108 to 122 s with the same figures

In CI the runs start in the order of the rows, the specification's first.
With the project rows powerup_errors, wake_gates and wake_complement moved to
the head of the project rows, powerup started 25 minutes into the run instead
of 33, and CI at 5c1f5c0 took 2530 s and 319.5 core-minutes against 2774 s and
326.2 at 889490a, with the same figures.

The charge tolerance is the floor under ngspice's truncation-error test of
each capacitor charge: a charge below it is judged against it rather than
against itself. At 100 fC the gate, junction and wire charges of the small
devices no longer set the step at each edge, while C1 and C2 (1 pF near
0.5 V, about 500 fC) keep reltol's own bound.

Tried and not kept
------------------

Newton iterations of the 2.6 us copy of the rx run (typ; 31,829 with the
deck's settings), and what the setting did over whole runs:

.. list-table::
   :header-rows: 1

   * - setting
     - iterations
     - whole runs
   * - ``chgtol=1e-13``
     - 20,622
     - of the twelve rx runs, three stopped on the time step (ff_hot at 4 %
       and at 2 %, typ at 12 MHz); the others gave the same bits
   * - ``chgtol=1e-13 itl4=1000``
     - 20,622
     - of 29 runs of the rx, wake, powerup and power decks, 13 stopped on the
       time step, among them the rx run at ss_cold, 4 %, 6 MHz, the power run
       at typ (105 ns) and every powerup run
   * - ``chgtol=3e-14``
     - 26,252
     - not run whole
   * - ``method=trap``
     - 26,127
     - not run whole
   * - ``xtrtol=3``
     - 25,621
     - stopped a case in an earlier session
   * - 2 ns step cap, with ``chgtol=1e-13``
     - 18,047
     - not run whole
   * - ``maxord=1`` (backward Euler)
     - 129,714
     - too slow
   * - ``itl4=30``, KLU
     - 31,829, 31,762
     - no change

The threshold deck with a charge tolerance of 100 fC took 1159 s over the 20
samples at typ against 2205 s with the default, run side by side, and gave the
same threshold in 19 samples and one search step (0.19 %) less in sample 16.
In CI at d476bc7 ss_cold sample 16 stopped on the time step at 3.599 us, at
the phase inverter int_a. With 50 fC the 80 samples at the four corners ran
one corner after another, 8 at a time: ss_cold went through (sample 16 at
0.281 %, as with the default), and ff_hot sample 20 stopped the same way at
3.426 us. Neither is kept.

The threshold search in one transient a sample (e15db7b) took about 27 %
less time than five trials from the operating point, but did not run
through: at reltol 1e-3 three ss_cold samples stopped on the time step (CI at
af9420d), and at reltol 1e-4 sample 18 at typ failed Newton at its first halt
and gave no bracket.

Why the looser settings stop
----------------------------

Every stop ends with the step at 1.25e-21 s. With ``set ngdebug`` the power
run at typ (``chgtol=1e-13 itl4=1000``) printed "non-convergence, node pin is
nan": once a Newton try fails, the node voltages hold NaN, and every shorter
retry starts from them. ngspice's OSDI load (src/osdi/osdiload.c in the
imr/ngspice sources, read, not traced in the installed binary) hands each
model the last iterate as its previous solution and makes no prediction of
its own after a rejected step, where the built-in models predict from their
past states. With floating-point traps the first invalid
operations of that run came from the PSP 103 evaluation (psp103.osdi); such
operations also occur all through runs that go to their end, so the trap does
not single out the device that starts the failure. The steps just before the
stops were 90 to 230 ps long, across the snap of kauri_st's input stage
(x from 1.27 to 0.96 V in one step at ff_hot) or an inverter of its delay
chain (d4 from 1.28 to 0.91 V at typ in the gate-level wake run). The
settings above only make such steps likelier; which run stops changes with
every setting, so a setting is kept only for a deck whose runs all went
through at every corner.

Not met
-------

The aim of 150 core-minutes, 30 minutes and no run over 8 minutes, and the
5 minutes for ``make typ``, are not met; the figures of the last CI run are in
the README and the review table (R23). A real cut needs the time-step stops
mended first, in the circuit or the simulator, because each of the looser
settings above would take about a third off the whole-receiver and threshold
runs if every run went through.
