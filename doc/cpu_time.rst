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

Sharing the cores also costs CPU time, not only wall time. A copy of the run
folder of threshold typ sample 1 from CI at a508f19, run with one thread as
signoff sets it, on 2026-12-25 on an otherwise idle machine: 27.8, 30.3 and
31.4 s alone (27.7 to 30.7 s of CPU), 26.5 to 28.7 s with four copies side by
side, and 37.4 to 41.2 s with eight (34.1 to 35.6 s of CPU each), the same
threshold (-0.094 %) each time. With all 8 cores busy, as in CI, a run takes
about a fifth more CPU time than alone.

Changes kept
------------

The two threshold decks below that came before the one kept, the four-trial
search from the operating point and the first search in one transient, were
run on 2026-12-24 and 2026-12-25 from revisions that are not in the history;
they are named here by what they changed.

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
   * - threshold deck: the operating point straight from gmin stepping
       (``noopiter``); four bisection trials over the middle 3 % of the
       search, with the ends of that 3 % tried only when no trial moved them,
       instead of five over the whole 6 %
     - all 80 samples (20 at each of the four corners), 8 samples side by
       side (``signoff sim signoff/kauri.toml threshold --samples 20 -j 8``)
     - 400 trials, 6260 s summed over the runs, in CI at 5c1f5c0, beside the
       other benches
     - 320 trials, 4604 s summed over the runs; the same threshold in every
       one of the 80 samples. Four trials give the same bracket as five
       whenever the threshold lies in the middle 3 %, as every sample did:
       the fifth trial of the wider search only showed that an end of the
       middle 3 % decided its own way. Copies of typ sample 1 with the
       measured bit's fall moved later by 1 % and 2 % of the period and
       earlier by 2 % took the outer paths of the new search (8, 8 and 5
       trials) and gave the same thresholds as the old deck on the same
       copies (-1.594, -2.531 and +1.406 %).
       Newton from the initial guess had converged in none of the 400 trials
       of that CI run, and gmin stepping clears the node voltages before it
       starts, so skipping the first try leaves the operating point as it
       was; at typ it took about 650 Newton iterations instead of 1200
   * - threshold deck: the whole search in one transient a sample, after
       three warm-up bits of slice b instead of one, each later trial two
       periods after the last; a transient that ngspice stops is made again
       once from the operating point
     - all 80 samples, 8 side by side on an otherwise idle machine
       (``signoff sim signoff/kauri.toml threshold --corner
       typ,ss_cold,ff_hot,ss_hot_low --samples 20 -j 8``), both decks on the
       same day
     - 320 trials in 320 transients, 4984 s summed over the runs (the
       four-trial deck of the row above)
     - 329 trials in 80 transients, 3714 s summed over the runs (the deck as
       kept),
       25 % less, with no stop and no transient made again. The thresholds
       moved up by 0 to 4 search steps, the former bench's settling error
       (note: threshold bench measured before the source's cascode bias had
       settled). A copy of the new deck that starts every trial afresh from
       the operating point, with the same warm-up, gave the same threshold in
       39 of the 40 samples at typ and ss_hot_low and one step (0.19 %) less
       in ss_hot_low sample 10, in 5134 s for those 40 samples

In CI the runs start in the order of the rows, the specification's first.
With the project rows powerup_errors, wake_gates and wake_complement moved to
the head of the project rows, powerup started 25 minutes into the run instead
of 33, and CI at 5c1f5c0 took 2530 s and 319.5 core-minutes against 2774 s and
326.2 at 889490a, with the same figures.

CI of the four-trial threshold deck on 2026-12-24 took 2621 s and 330.0
core-minutes, with the same figures in every row. Summed over the runs of each
bench: threshold 100.2 minutes (320 trials) against 104.3 (400 trials) at
5c1f5c0, rx 107.4 against 95.6, powerup 36.5 against 36.2, wake_gates 23.1
against 23.1, wake_complement 20.9 against 18.9. The rx, powerup and wake runs
did not change between the two commits, so the machine ran about 12 % slower
in the second. Scaled by that, the threshold bench would have taken about 89
minutes at the first run's speed, 14 % less; the comparison in the table
above, 8 threshold samples side by side and nothing else running, gave 26 %
less. The core-minutes of one CI run move with the machine by about as much
as this change.

CI of the threshold search in one transient a sample on 2026-12-25 took
2392 s and 299.7 core-minutes, with the same figures as the four-trial deck's in every
row except threshold_sigma, whose thresholds carry the longer lead (0.325,
0.434, 0.231 and 0.410 %, each sample as in the comparison in the table
above). Summed over the runs: threshold 67.1 minutes against 100.2 with
the four-trial deck, rx 103.9 against 107.4, powerup 38.3 against 36.5, wake_gates 25.5
against 23.1. No threshold transient was made again. The longest run was rx
at ss_hot_low, 636 s.

CI at a508f19, which holds the same decks, ran later on 2026-12-25 on a clean
clone with an empty HOME, the 8 cores otherwise idle: 1761 s and 215.3
core-minutes, with the same figures in every row. Summed over the runs: rx
71.9 minutes, threshold 47.2, powerup 29.4, wake_gates 18.7, wake_complement
15.0, powerdown 7.4, power 7.0, wake 6.5, edge 4.9, startup 3.4. The longest
run was powerup at ff_hot, 468 s, and the rx runs of the decode row took
415 to 455 s each beside the others. The four benches whose sums are given
for both runs took 23 to 31 % less than in the run before, with no change
to any deck, so the machine ran about 30 % faster; on
that run the 30-minute and 8-minute aims held and the 150 core-minutes did
not. ``make typ`` in a fresh clone of a508f19 with an empty HOME, alone on the
machine after that CI, printed its table after 323 s, of which the rx run
took 311 s.

CI at a9eed5d, whose rx deck also writes C1 of both slices and whose other
decks are those of a508f19, ran later the same day on a clean clone with an
empty HOME: 2370 s and 292.6 core-minutes, with the same figures in every
row. Summed over the runs (wall time, from each run folder's files): rx 105.1
minutes, threshold 58.4, powerup 39.4, wake_gates 25.6, wake_complement 19.4,
power 10.1, powerdown 8.9, wake 8.8, edge 6.2, startup 4.3. The longest run was
powerup at typ, 671 s, and the rx runs of the decode row took 530 to 547 s.
The unchanged decks took 24 to 44 % longer than at a508f19 (threshold 58.4
against 47.2, power 10.1 against 7.0) and rx 46 % longer. The two C1 columns
add no device and no time point; no run compared the rx deck with and without
them.
CI at 3603a67, with the same decks and the receiver's cells and benches moved
to an included file, ran after it on a clean clone beside the shared lock:
2208 s and 276.4 core-minutes, the same figures in every row, rx 95.3
minutes, threshold 59.8, powerup 35.9, and the longest run powerup at typ,
576 s.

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
     - on 2026-12-24, side by side: of the rx runs, typ at 2 %, 6 MHz stopped on
       the time step at 0.65 us and ss_cold at 8 %, 12 MHz at 2.03 us, while
       ss_cold at 4 % and at 2 %, 6 MHz gave no bit errors, as in CI, and
       c2_max_v within 0.2 mV of CI (the others were stopped unfinished); on the powerup deck all four
       corners and on the power deck at typ stopped
   * - ``chgtol=5e-14``
     - not counted
     - rx runs on 2026-12-24, side by side: ss_cold and ss_hot_low at 4 %,
       6 MHz stopped at 4.31 and 8.40 us; ss_cold and ss_hot_low at 2 % and
       at 12 MHz gave no bit errors, as in CI, in 336 to 429 s (the others
       were stopped unfinished)
   * - ``method=trap``
     - 26,127
     - not run whole
   * - ``xtrtol=3``
     - 25,621
     - the twelve rx runs on 2026-12-24, side by side: the run at typ, 2 %,
       6 MHz stopped on the time step at 5.901 us, and the other runs were
       stopped unfinished; an earlier trial of this setting had also stopped
       a case
   * - 2 ns step cap, with ``chgtol=1e-13``
     - 18,047
     - not run whole
   * - ``maxord=1`` (backward Euler)
     - 129,714
     - too slow
   * - ``itl4=30``, KLU
     - 31,829, 31,762
     - no change

On 2026-12-24 the charge tolerance was tried on each remaining whole-receiver
deck alone, at every corner of its rows, 8 runs side by side:

- powerup at 50 fC and 30 fC: all eight runs stopped on the time step,
  between 4.28 and 7.11 us.
- wake_gates at 100 fC: all four runs stopped (0.80 to 1.68 us); at 50 fC
  ss_cold, ff_hot and ss_hot_low stopped and typ went through with the same
  wake_us, 1.0008 us, in 336 s against 364 s in CI of the four-trial deck.
- wake_complement at 100 fC: ff_hot stopped at 1.60 us and typ went through
  (1.1675 us, 215 s against 321 s); the other two were stopped unfinished.
  At 50 fC ss_hot_low stopped at 3.71 us, and typ, ss_cold and ff_hot gave
  the figures of CI (1.1675, 1.2110, 1.0006 us) in 277, 254 and 221 s
  against 321, 309 and 312 s.
- power at 50 fC and 30 fC: both stopped, at 2.29 and 1.94 us.

KLU, which took a fifth off the power run, gave no gain on the other
gate-level decks on 2026-12-24: wake_gates went through at every corner with the
same wake_us in 344 to 404 s side by side (318 to 364 s in CI), and powerup
took 511 to 586 s at ss_cold, typ and ss_hot_low (516 to 544 s in CI) and
stopped on the time step at ff_hot, at 7.37 us.

The threshold deck with a charge tolerance of 100 fC took 1159 s over the 20
samples at typ against 2205 s with the default, run side by side, and gave the
same threshold in 19 samples and one search step (0.19 %) less in sample 16.
In CI at d476bc7 ss_cold sample 16 stopped on the time step at 3.599 us, with
ngspice naming the phase inverter's output int_a. With 50 fC the 80 samples
at the four corners ran one corner after another, 8 at a time: ss_cold went through (sample 16 at
0.281 %, as with the default), and ff_hot sample 20 stopped the same way at
3.426 us. Neither is kept.

An earlier threshold search in one transient a sample (e15db7b) took about
27 % less time than five trials from the operating point, but did not run
through: at reltol 1e-3 three ss_cold samples stopped on the time step (CI at
af9420d), and at reltol 1e-4 sample 18 at typ failed Newton at its first halt
and gave no bracket. The search in one transient that is kept
differs from it in its lead and in how it redraws the trial phases.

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

Three facts of the simulator and the kit's model stand behind this. The
installed ngspice 45 is built with ``--enable-predictor`` (``version -f``),
but in its sources (src/maths/ni/nipred.c, niiter.c and
src/spicelib/analysis/dctran.c in imr/ngspice, read, not traced in the
installed binary) the predictor writes its estimate into the solution
vector that the first solve overwrites, while the first load of each Newton
solve, and the previous solution that the OSDI load hands to a model, come
from the last iterate. An OSDI device therefore starts every time point from
the last solution, and a retry after a failed try from the failed iterate.
In a transient, Newton's limit is raised to at least 100 iterations whatever
``itl4`` says. The kit's PSP 103 source
($PDK_ROOT/ihp-sg13g2/libs.tech/verilog-a/psp103) calls no ``$limit``, so
no Newton step is bounded at a transistor's terminals. A try across a fast
edge can thus carry a node far past the rails and into an overflow inside
the model, and nothing in a deck can bound it.

Not met
-------

The aim of 150 core-minutes and the 5 minutes for ``make typ`` are not met,
and the aims of 30 minutes and no run over 8 minutes hold only when the
machine runs at its faster speed (CI at a508f19 above); the figures of the
last CI run are in the README and the review table (R23). A real cut needs the time-step stops
mended first, in the circuit or the simulator, because each of the looser
settings above would take about a third off the whole-receiver and threshold
runs if every run went through.
