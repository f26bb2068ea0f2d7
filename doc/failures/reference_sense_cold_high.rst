Reference sense at the cold, high-supply crossing
=================================================

At the crossings ss_cold_high (ss, 1.32 V, -40 C, wcs) and ff_cold_high_wcs
(ff, 1.32 V, -40 C, wcs) every bench that holds kauri_ref failed: startup
stopped on the time step at node sxb, threshold found no decision change
between 47 and 53 %, and rx and powerup kept rdy low with bgood toggling
through the whole run (`make crossings`, see the crossings page).

Cause
-----

The branch-current sense compares a unit copy of the mirror current (xms) on
node sx against a long PMOS pull-up (xmu) whose gate is at vss. The pull-up's
current grows with the supply, and at 1.32 V and -40 C it came close to the
branch current itself. sx then sat at the sense inverter's trip point. Each
time it crossed, bgb turned the start-up kick on, the kick raised the current,
sx fell and the kick went off again, so bgb and bgood toggled for as long as
the supply was up. A probe run of the startup deck at ss_cold_high showed bgb
high at 8 and 13 us, long after the start-up, with vbn steady near 0.42 V.

Fix
---

The pull-up's length went from 20 to 40 um, which halves its current. The
startup bench then gave 0.629 us (ss_cold_high), 0.613 us (ff_cold_high_wcs),
0.698 us (ss_cold_low_bcs) and 0.571 us (ff_hot_low), and 0.568 to 0.703 us
at the four corners of the specification, with every power-down pulse length
(`signoff sim crossings/kauri.toml startup` and `signoff sim
signoff/kauri.toml startup`, schematic). The same bench with the 20 um
pull-up and the present bgood still stopped at ss_cold_high, at 25.9 us on
node xpd0p3.xref.sxb.
