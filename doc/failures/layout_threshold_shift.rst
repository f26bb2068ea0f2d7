Routing moved the drawn threshold
=================================

The threshold bench at typ (`signoff sim` with --samples 0), run once on the
schematic and once with both cells extracted, gave -0.094 % on the schematic
and -1.41 % on the first drawn cells, whose c1 and c2 wiring was already close
to two to one.

Cause
-----

Three runs with one cell extracted at a time, and one with the extracted
slice's capacitors on xa and xb deleted, placed most of the shift in the slice's
latch nodes. The latch pair, its reset devices and the sense inverters sat far
from the current sinks, so xa and xb had about 33 and 37 fF of wiring, 3.6 fF
apart. The node with less capacitance falls faster when the latch is enabled,
which acts as an offset. The source's two output tracks also ran side by side
over the switch row, with 28 fF between them.

Fix
---

The loads and sinks are mirrored about the c2 unit, and the latch row above
them is mirrored about the same line (sense a, reset a, latch a, equaliser,
latch b, reset b, sense b), with the PMOS row directly over the sinks so that
xa and xb meet in one channel. The source's out1 and out2 tracks have a
grounded track on each side. Extracted, xa and xb have 13.1 and 11.8 fF, and
out1 to out2 0.3 fF. The drawn threshold at typ is then -0.47 %, against
-0.094 % on the schematic, in steps of 0.094 % set by the bench's bisection.

Not fixed
---------

With only the source extracted (this source before its output spines were
spaced apart) and the slice on its schematic, the bench gave -0.47 %, so the
remaining shift sits in the source. Its cause has not been found. Two runs of
that case with capacitors deleted from the extracted source, once those on
out1 and out2 and once those on c1a, c1b, c2a, c2b and dump, each gave
-0.66 %, so neither group explains it. Grounded tracks
beside d1, d2, xa and xb in the slice were tried and gave -0.66 %, so they
were left out.
