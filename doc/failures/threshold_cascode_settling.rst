Threshold bench measured before the source's cascode bias had settled
=====================================================================

The threshold bench integrated one warm-up bit on each slice and then measured
slice b's second bit. Its thresholds read 0.19 to 0.56 % of the period low.

Cause
-----

Before the first edge the source's outputs are steered nowhere, and the
cascode gate bc is pulled off its level through the cascodes. Once the
outputs are steered it settles over several periods. At 50 % duty,
V_C2 - V_C1 at the end of slice b's bits stood above its settled value by the
amounts below (sample 1, core extracted, in percent of the period).

.. list-table::
   :header-rows: 1

   * - corner
     - second bit
     - third bit
     - fourth bit
   * - typ
     - 0.33
     - 0.026
     - 0.002
   * - ss_cold
     - 0.38
     - 0.035
     - 0.004
   * - ff_hot
     - 0.23
     - 0.017
     - 0.001
   * - ss_hot_low
     - 0.42
     - 0.041
     - 0.003

A receiver in operation steers its outputs every period, so the error
belongs to the bench alone.

Fix
---

Slice b now integrates three 50 % warm-up bits, each followed by a 50 % bit
of slice a, and the search runs on b's fourth bit and every second bit after
it, in one transient from the operating point. Over all 80 samples, 8 side by
side (``signoff sim signoff/kauri.toml threshold --corner
typ,ss_cold,ff_hot,ss_hot_low --samples 20 -j 8``, core extracted, the deck as
kept), each sample's threshold stood at or above that of the former bench, run
the same way on the same day, by the number of search steps (0.1875 % each)
below.

.. list-table::
   :header-rows: 1

   * - corner
     - 0 steps
     - 1
     - 2
     - 3
     - 4
   * - typ
     - 0
     - 0
     - 19
     - 1
     - 0
   * - ss_cold
     - 0
     - 0
     - 14
     - 6
     - 0
   * - ff_hot
     - 1
     - 7
     - 12
     - 0
     - 0
   * - ss_hot_low
     - 0
     - 2
     - 6
     - 10
     - 2

The shifts follow the second-bit errors of the table above, corner by corner.
The threshold sigma became 0.325 (typ), 0.434 (ss_cold), 0.231 (ff_hot) and
0.410 % (ss_hot_low), against 0.312, 0.441, 0.278 and 0.375 % for the former
bench in the same comparison and in CI of the four-trial deck on
2026-12-24 (a revision not in the history), all within the 0.6 %
limit. Three samples at ss_hot_low needed the upper end of the middle 3 %
tried: two lay above it and took the outer search, eight trials in all, and
one (sample 13, 1.40625 %) lay just below it, five trials.

An earlier search in one transient (e15db7b) stopped on the time step in
three ss_cold samples at reltol 1e-3, and at reltol 1e-4 gave no bracket at
typ sample 18. The present deck, at the configuration's reltol 1e-4, ran all
80 samples through; its own first form lost the trial edges' breakpoints
(note: threshold search in one transient stepped over its trial edges).
