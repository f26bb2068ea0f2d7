Receiver bench stopped on the time step with the wide pair
==========================================================

The widened pair described here is not in the product, for the time its
simulation takes (see the note on the widened pair left out).

With the wide comparator pair drawn and the core extracted, the rx bench at
ss_cold (``signoff sim signoff/kauri.toml rx --corner ss_cold --at alpha_pct=4
--at f_mhz=6``) stopped at 7.40 us with "Timestep too small" (step 1.25e-21 s,
cause unrecorded). The deck then ran gear at reltol 1e-3 with 10 aF from every
node to ground. The same run with maxord=2 stopped at the same time.

The deck now puts 100 aF from every node to ground, as the wake deck does.
A copy of the failed run with that one change (ngspice on the run folder)
went through and decoded 0 errors in 64 bits. With the change in the deck,
the rx bench decoded 0 errors at typ and at ss_cold. ff_hot and ss_hot_low
have not been run with it.
