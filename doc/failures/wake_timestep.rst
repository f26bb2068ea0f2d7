Wake bench stopped by the time step
===================================

A whole run of the wake bench at typical stopped at 6.4 us with "timestep too
small" at node pd, so the wake row had no figure at that corner. The same deck
had run through at all four corners before the phase generator gained two
flip-flops, and the copy with the slowed reference start-up ran through after.

KLU was then removed from the deck. The next whole CI run went through at typ,
ss_cold and ss_hot_low, but stopped at ff_hot at 6.366 us, again at node pd.

Cause
-----

Not found in full. What the runs at ff_hot showed:

- The deck rerun with every node saved stopped at the same instant. In the
  last 2 ns before the stop, slice b of the receiver on the pattern was
  resolving its regenerative latch (xb falling from 0.70 to 0.44 V) 8 ns after
  a falling pin edge; no other node moved by more than about 20 mV.
- The step had fallen to 1.25e-21 s, so Newton failed to converge even at
  steps far too short for any capacitor node to move; long steps are not the
  cause.
  With 100 Newton iterations a step (``itl4=100``) the run stopped at the
  same instant.
- A run with the largest step halved to 0.5 ns stopped earlier, at 4.935 us,
  at the end of a rising pin edge, also at node pd, the node that both
  receivers share. Why ngspice names pd each time was not looked into.
- A run with 10 aF from every node to ground (``cshunt=1e-17``) ran to the
  end and gave wake_us 1.001 with no error after rdy, the figure of the last
  run at ff_hot that went through. A run with 1 TOhm from every node to ground
  (``rshunt=1e12``) went past 6.37 us and was stopped at 7.8 us to free the
  cores. Neither was run with the 0.5 ns step.

Earlier, two wake runs with the tolerance eased to 1e-3 stopped the same way
at node pd, and a power-up run at node pin, so the tolerance stays at that of
the configuration.

Fix
---

The wake deck adds 10 aF from every node to ground (``.options cshunt=1e-17``),
far below the wire loads that the deck already carries, and runs on ngspice's
default solver. rshunt was not taken, because it adds a DC current at every
node. The other whole-receiver decks, which have not stopped this way, are
unchanged. The whole CI run that followed went through the wake bench at all
four corners: wake_us 1.044 (typ), 1.128 (ss_cold), 1.001 (ff_hot) and
1.045 us (ss_hot_low), no error after rdy. The runs took about 45 minutes a
corner, against about 42 before.

Stops in the CI run at 0ae20dc
------------------------------

With the core drawn, that CI run stopped on the time step in the wake bench
at typ (the d_cosim run on the complement, 2.602 us), ss_cold (the gate-level
run, 1.706 us, node pd) and ss_hot_low (the gate-level run, 0.907 us, node
pd), and in the powerup bench at ff_hot (4.535 us, node pin), all with
``cshunt=1e-16``. Copies of those run folders were rerun in ngspice, the wake
ones with only the stopped run kept.

At ss_hot_low, with every node saved, the last 3 ns before the stop showed
bgood rising from 0.04 to 0.42 V behind the reference's slow ``cramped``
inverter, and no other node moving by more than 0.1 V; the phase generator's
clear (``n36``) had not moved yet. The same run stopped at the same instant
with gmin 1e-11 or 1e-10, abstol 1e-10, itl4 200, maxord 2, KLU or reltol
1e-3, and moved to 1.105 us with chgtol 1e-13. It ran to the end with
vntol 1e-5 (the absolute voltage tolerance, default 1e-6), with the
trapezoidal method, or with cshunt 1e-15 in the deck. vntol 1e-5 with reltol
1e-3 stopped again at 0.907 us, so the gate-level run keeps the
configuration's reltol.

With vntol 1e-5 the d_cosim run at typ and the powerup run at ff_hot also ran
to the end. The wake and powerup decks now set ``vntol=1e-5``: 10 uV, below
the 100 uV that reltol 1e-4 allows on a node near 1 V. The method stays
the configuration's gear, and 1 fF on every node was not taken, because it is
about a tenth of a latch node's capacitance. The full cause was
not found.

After the comparator change
---------------------------

The CI run at 408d543 (comparator at twice the current, floor sinks on the
latch) stopped on the time step in every wake run and in the powerup run at
ff_hot. The gate-level wake run at ss_hot_low stopped at 0.904 us, again as
bgood rose through 0.4 V behind the slow ``cramped`` node, with vntol 1e-5.
A copy of that run with bgood taken from the NOR stack through two minimum
inverters in kauri_ref ran to the end with rdy high. kauri_ref now has those
two inverters, so the phase generator's asynchronous clear is released by a
sharp edge. The figures of the runs after that change are in the review
table, row C11.

With those inverters (``signoff sim signoff/kauri.toml wake --corner C`` at
663034b, core extracted) the wake bench ran through at typ (1.211 us),
ss_cold (1.211 us) and ss_hot_low (1.294 us), no error after rdy, and the
powerup bench gave 0 wrong bits after rdy at typ, ss_hot_low and ff_hot. At
ff_hot the wake bench's d_cosim run on the complement still stopped, at
6.27 us ("cause unrecorded"), 1.8 us after its edge release. Copies of that
run alone: with xtrtol 7, as the deck has it, it stopped there after 96 s;
with xtrtol 3 it ran through in 211 s, and with xtrtol 1 (ngspice's own
choice for a circuit with an XSPICE device) in 272 s. The whole wake runs at
typ, ss_cold and ss_hot_low already took 624 to 699 s of their 12 minutes
with xtrtol 7 (8 to 10 runs sharing the machine), so the tolerance stays,
and the wake row is listed as unmet at ff_hot.
