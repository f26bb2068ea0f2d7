Slice locked after power-up at ff_hot
=====================================

With the core extracted, the powerup bench at ff_hot (supply ramped to
1.32 V over 5 us, pd tied low, gate-level logic) decoded 8 bits wrong after
rdy. Every wrong bit was a zero decided by slice a, read as one, and the errors
went on to the end of the record, 2.5 us after the supply had settled.

Cause
-----

bgood rose at 3.0 us, with the supply at 0.79 V. The branch, the loop and the
source replica were all up by then, but nothing in bgood covered the
comparator. Slice a integrated its first bit from 3.21 us and ended with C1 at
0.70 V and C2 at 0.77 V. In its compare window (3.45 to 3.54 us, supply
0.92 V) the input pair had almost no headroom, so the latch node fell only to
0.40 V, above the sense trip near 0.35 V. The latch never counted as resolved,
and the capacitor reset, which waits for that, never came.

The next integration started from the charge that was left and took both
capacitors to the supply (0.96 and 0.94 V at 3.7 us). From then on the input
pair was cut off, the latch could not resolve and the capacitors were never
reset again, so q_a stayed high. Slice b released its first bits at a higher
supply and decoded correctly from 4.37 us. The same bench on the schematic
cells gave no error, which only shows how close the first compare window came
to resolving.

The probe runs were the bench's own deck with more nodes saved, run in ngspice
directly from the folder of `signoff sim ... powerup --corner ff_hot`.

Fix
---

bgood now also waits for a copy of the comparator's input stage to carry its
current with every input at the top of C2's range. Two tail units biased from
ib_cmp_b feed three input units whose gates sit on the source replica's drain,
and a sink of 1.7 unit currents from the reference mirror holds the drains low
until the stage delivers 85 % of its tail current. A ramp of kauri_ref alone
(diode loads on its outputs, run in ngspice at each corner) gave these supply
levels at which bgood rises.

.. list-table::
   :header-rows: 1

   * - corner
     - before
     - after
   * - typ
     - 0.89 V
     - 0.95 V
   * - ss_cold
     - 1.03 V
     - 1.03 V
   * - ff_hot
     - 0.79 V
     - 0.96 V
   * - ss_hot_low
     - 0.98 V
     - 1.05 V

In the same ramps, a copy of the stage with its inputs at the replica's drain
carried 97 % (typ), 98 % (ss_cold), 97 % (ff_hot) and 94 % (ss_hot_low) of its
current with the inputs at 0.2 V, once the supply had settled at the corner's
level. The extra stage draws two tail units, about 2.4 uA at typical.

After the fix, `signoff sim signoff/kauri.toml BENCH --corner CORNER` with the
core extracted and 100 aF a node in the power-up deck gave these figures.

.. list-table::
   :header-rows: 1

   * - corner
     - powerup, wrong bits after rdy
     - wake_us, errors after rdy
   * - typ
     - 0
     - 1.211, 0
   * - ss_cold
     - 0
     - 1.294, 0
   * - ff_hot
     - 0
     - 1.128, 0
   * - ss_hot_low
     - 0
     - 1.335, 0

The wake figure at ss_hot_low was 1.211 us before the fix. The power bench at
typ gave 57.1 uW, against 54.4 uW in the last CI run, and the powerdown bench at
ff_hot 156.4 nA (133.0 nA at 1.08 V), against 142.7 and 120.2 nA. The startup
bench at ss_cold gave 0.710 us.

What is left
------------

The slice still cannot recover by itself from a compare window that ends
without a resolved latch. If the next integration then takes its inputs above
the comparator's range, it stays locked until pd is asserted. bgood now keeps
the logic cleared until the supply can run the comparator, but a supply dip
in operation would lock a slice in the same way. A reset that does not wait
for the latch would need a change to the drawn slice and is not made.

In the same ramps bgood also crossed half the supply for a moment at a supply
far too low for the logic: at 0.43 V (ff_hot) and 0.62 V (ss_hot_low) before
the fix, and at 0.45 V (ff_hot) after it. It fell again within about 0.2 us
each time. This is not mended.

Copy scaled to the widened slice
--------------------------------

When the slice's pair was widened (24 fingers of 4 um by 0.5 um a unit, a
tail of 32 fingers of 4 um by 1 um and a bias diode of 16), the copy's two
8 um tail units on ib_cmp_b would have carried an eighth of their current. A
quarter-size copy (eight tail fingers, sink of 0.43 of xm3 by length) was
tried first. In CI at ss_cold the rx bench then decoded nothing (31 errors,
C2 never above 0.06 V), because bgood never rose. A probe run of the startup
deck at ss_cold, with the comparator outputs loaded by the slice's own diode,
showed the copy's drain held low with 0.414 uA in both the copy and its sink,
so the sink took more than 85 % of the copy's tail. A 1 um by 7 um sink is no
true 0.43 of a 1 um by 3 um device at ss_cold.

The copy is now one whole slice stage (the 128 um tail and three 96 um input
units, each as a multi-finger kit device, since kauri_ref stays a schematic)
with the first copy's sinks of 1.7 unit currents, so its ratio is again two
diode units of tail against 1.7 reference units. The startup bench, with the
comparator outputs now on 64 um diodes as the slice's, gave bgood 0.195 us
(typ), 0.356 us (ss_cold), 0.309 us (ff_hot) and 0.258 us (ss_hot_low) after
pd release, and reference_startup 0.568 to 0.702 us (``signoff sim
signoff/kauri.toml startup``).
