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

Second cause
------------

With only the source extracted the bench still gave -0.47 % at typ. Runs
with groups of the source's extracted capacitors deleted placed the rest of
the shift on the cascode source nodes x1 and x2: without their capacitors the
bench gave +0.28 %, and without those on out1, out2 or the bias nets it was
unchanged. The steering nets pd2 and p2a ran beside the x1 and x2 tracks with
about 5 fF to each. Every switching edge of output 2 kicked charge of a few fC
through the cascodes into whichever capacitor was then connected, against
about 400 fC that C2 collects in a bit.

The x1, x2 and pd2 tracks now have a grounded track on each side, as out1 and
out2 have. pd2 keeps 1.5 fF to x1 and p2a 2.4 fF to x2. Extracted, the bench
gives +0.094 % at typ, as the schematic does today (`--schematic`, same
bench), and -0.094 % (ss_cold), +0.656 %
(ss_hot_low) and +0.094 % (ff_hot) at the other corners, core extracted
(`signoff sim signoff/kauri.toml threshold --samples 0`). The source grew
from 43,251 to 46,825 um2 (`signoff run signoff/core.toml`, which passed).
A grounded track beside the cascode gate bc alone moved the figure to -0.66 %
and was left out.
