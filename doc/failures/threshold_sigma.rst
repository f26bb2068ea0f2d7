Threshold sigma over its limit at ss_cold and ss_hot_low
========================================================

In the CI run at 0ae20dc (core extracted) threshold_sigma came to 0.526 %
(typ), 0.806 % (ss_cold), 0.387 % (ff_hot) and 0.656 % (ss_hot_low) against
0.6 %. At ss_cold sample 16 had no value (a time-step stop in its third
trial), and at ss_hot_low sample 17 locked slice b (see the note on the slice
lock-up), so both corners were judged on 19 samples.

Where the spread came from
--------------------------

Copies of one threshold run folder of that design (extracted core) were run in
ngspice with the kit's mismatch switched off (``mm_ok=0``) on every device
but one group, eight seeds (1001 to 1008) each. The sigma of the eight
thresholds, with the search's 0.19 % steps:

.. list-table::
   :header-rows: 1

   * - mismatch only in
     - typ
     - ss_cold
   * - every device
     - 0.317 %
     - 0.478 %
   * - source mirror units and cascodes
     - 0.353 %
     - 0.400 %
   * - comparator diode loads and sinks
     - 0.300 %
     - 0.457 %
   * - comparator input units
     - 0.166 %
     - 0.282 %
   * - latch pair
     - 0.066 %
     - not run
   * - rest of the slice (switches, gates)
     - 0.066 %
     - not run
   * - reference and rest of the source
     - 0.097 %
     - not run
   * - capacitors
     - 0
     - not run

Eight seeds give each sigma to about 25 %, so the table ranks the groups and
no more. Three groups count: the ratio of the source's two outputs, which sets
the threshold directly (half a percent of threshold for each percent of ratio),
and the comparator's loads and input units, which reach the threshold through
V_C2's slope, about 8 mV per percent of duty at typ and less at ss_cold.

Fix
---

- Source: the mirror unit went from 5 um by 3 um to 6 um by 4.5 um. At a given
  current the current mismatch of a unit in strong inversion goes as 1/L, so
  this takes the source's share to about two thirds, at nearly the same
  overdrive. The reference's replica of a source unit follows.
- Comparator: the tail went from two to four 8 um by 1 um units (4.8 uA), each
  input unit from 4 um to one 8 um by 1 um finger (1.6 uA, the same current
  density, so the same source-gate voltage and headroom), and the diode loads
  and sinks from 0.5 um to 1 um by 8 um. The loads' share of the offset, input
  referred, falls by 1/sqrt(2) at the same preamp speed, and the input units'
  by the same for their area. The tail's extra 2.4 uA costs 2.9 uW a slice.
- The source's dump load, which stands in for a comparator input unit, is
  8 um by 1 um, the new unit's size.

Three failures of the bench itself were mended on the way:

- Sample 16 at ss_cold had stopped on the time step at 3.600 us, while slice
  b's latch resolved. The deck now adds 10 aF from every node to ground
  (``cshunt=1e-17``, as the rx deck); a copy of that sample with it gave
  +0.656 %.
- On the new circuit the operating point of sample 2 at ss_cold failed
  (gmin and source stepping both failed, NaN at every node), and after the
  floor sinks that of sample 12. With 1 TOhm from every node to ground
  (``rshunt=1e12``) both converged; its 1 pA moves a 1 pF capacitor by 1 uV
  in the 0.7 us of the bits. 500 Newton iterations before gmin stepping
  (``itl1=500``, default 100) were enough for sample 2 but not for sample
  12; 2000 were not enough, nor was gmin 1e-11. The deck sets both.

- In the CI run at 168a3d1 sample 8 at ff_hot stopped on the time step at
  3.594 us (node int_a), in its fifth trial. Copies of that sample: with a
  5 ns print step it ran through (+0.281 %), with a 10 ns step, or at 20 ns
  without rshunt, it stopped at the same instant, and with 20 ns and ``vntol=1e-5`` (the
  absolute voltage tolerance, default 1e-6, as in the wake and powerup decks)
  it ran through with the same +0.281 %. The deck now sets vntol 1e-5.

The deck's print step, which also caps the time step, went from 5 to 20 ns:
the 3 us of settling before the first edge took about 600 of the 1800 time
points of each trial. Copies of three samples of the new circuit (typ 1,
ss_cold 1 and 3) gave the same threshold at both steps in two, and one search
step (0.19 %) lower at 20 ns in the third.

Result
------

Sigma of the threshold over the CI's 20 samples at each corner, core
extracted:

.. list-table::
   :header-rows: 1

   * - circuit and run
     - typ
     - ss_cold
     - ff_hot
     - ss_hot_low
   * - landed, CI at 0ae20dc
     - 0.526 %
     - 0.806 % (19)
     - 0.387 %
     - 0.656 % (19)
   * - new sizes, 8 um dump load, no floor sinks; ``signoff sim
       signoff/kauri.toml threshold`` before the print step change
     - 0.282 %
     - 0.469 %
     - 0.213 %
     - no value: sample 17 locked slice b
   * - 16 um dump load, 0.4 uA floor sinks; ``signoff sim``, and the same
       figures in CI at 408d543
     - 0.281 %
     - 0.432 %
     - 0.246 %
     - 0.298 %
   * - 8 um dump load, 0.3 uA floor sinks, CI at 168a3d1
     - 0.312 %
     - 0.447 %
     - 0.281 % (19: sample 8 stopped on the time step)
     - 0.377 %
   * - the same with vntol 1e-5, CI at cfdb83b
     - 0.312 %
     - 0.441 %
     - 0.278 %
     - 0.375 %

The 16 um dump load brought the mean threshold nearer zero (+0.36 % at typ
against -0.07 % with 8 um in the CI at 168a3d1, both with mismatch), but in
the CI at 408d543 the rx bench at 2 % and ss_hot_low (stretch_alpha2) read 11
ones as zeros, each a one after a one, so the dump load went back to the
input unit's size; at 168a3d1 that row had 0 errors at every corner.
