rdy one bit early after wake-up
===============================

The first wake runs (whole receiver, gate-level logic) printed wake_us 3.017
at every corner, the figure for a case that has not woken. In one case of six
at each corner the first bit sampled after rdy was wrong, 75 to 90 ns after
rdy rose.

Cause
-----

rdy followed bgood and the second decided bit of slice b. bgood rises once the
reference's branch current is up, but the source's mirror gates (about 150 um2
of matched PMOS) then slew and settle on the reference's 1.2 uA for about
1 us. A bit integrated while the charging current still rises gives C2, which
integrates early in the period, less than its share, and can decode wrong.
The last wrong bit came 0.96 us after release at ss_cold, against rdy at
0.75 to 0.97 us.

Fix
---

rdy now waits for the fourth decided bit of slice b, about 0.33 us later at
6 MHz. A sense of the source's own current, so that bgood covers the source as
well as the reference, would not depend on the bit rate and is the better fix.
It is not built yet.
