Wake bench stopped by the time step
===================================

A whole run of the wake bench at typical stopped at 6.4 us with "timestep too
small" at node pd, so the wake row had no figure at that corner. The same deck
had run through at all four corners before the phase generator gained two
flip-flops, and the copy with the slowed reference start-up ran through after.

Cause
-----

Not found. The deck started every node at 0 V (uic) and used KLU. Both ran
clean in other runs, and the stop came between two pd edges. Two wake runs with the
tolerance eased to 1e-3 stopped the same way at node pd, and a power-up run at
node pin, so the tolerance was set back to that of the configuration.

Fix
---

KLU was removed from the wake deck, so it runs on the same solver as the rx
bench, which never stopped this way. The changed deck ran through at typ and printed wake_us 1.044 with no error after rdy.
