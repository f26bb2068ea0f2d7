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

Not in the product. A deck with three 50 % warm-up bits on slice b, each
followed by one of slice a, and the search on its fourth bit removes the
error: on samples 1 to 4 at each corner the thresholds of that lead, one
trial a transient from the operating point, and of a search in one transient
agreed exactly, and both sat one to three search steps (0.19 % each) above
the bench's. The threshold sigma at ss_hot_low over 20 samples went from
0.375 % (CI at cfdb83b) to 0.415 % (``signoff sim signoff/kauri.toml
threshold --corner ss_hot_low`` at reltol 1e-3, core extracted).

The one-transient deck (e15db7b) did not run through: at reltol 1e-3 it
stopped on the time step in three ss_cold samples in CI at af9420d, and at
the configuration's reltol 1e-4 sample 18 at typ failed Newton at the first
halt and gave no bracket. The search from the operating point with the longer
lead, a trial two periods longer, was run on samples 1 to 4 only. So the
bench still measures slice b's second bit, and its thresholds read low by the
amounts above. The offset differs from sample to sample, so the
threshold_sigma row moves with it: 0.415 % with the longer lead against
0.375 % at ss_hot_low, both under the 0.6 % limit. The item stays in the
pending list (threshold_lead).
