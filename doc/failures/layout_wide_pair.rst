Drawing the wide comparator pair
================================

The widened pair described here is not in the product, for the time its
simulation takes (see the note on the widened pair left out).

The slice's input units (24 fingers of 4 um by 0.5 um each) and its tail and
bias diode (32 and 16 fingers of 4 um by 1 um) are drawn as single-finger
devices in two rows above the capacitor row. The input row interleaves the
three units as 1a, 2, 1b, 1b, 2, 1a, twelve times, with a dummy finger on the
tail net at each end. The tail row places tail, diode, tail sixteen times, with
a dummy on vdd at each end. Three faults were met on the way.

Latch-up rule
-------------

With well taps only at the ends of the two rows, KLayout's DRC found 88
violations of LU.a (P+Activ inside NWell more than 20 um from an nSD-NWell
tie). A tap is now placed after every twelve fingers of both rows.

Threshold moved by the gate wiring
----------------------------------

The first drawing gave c1 and c2 one gate track each, across the whole input
row. Extracted, c1 had 101.9 fF of wiring and c2 75.0 fF, far from two to one,
and xb had 16.2 fF against 11.9 fF on xa, 4.9 fF of it to d1, whose spine rose
over the latch's b half. The threshold bench at typ with the core extracted
(``signoff sim`` with --samples 0) found no bracket: the bit decided one at a
duty of 0.47. A copy of that run with the search widened to 0.40 to 0.53
(ngspice on the run folder) gave -3.55 %. With every wiring capacitor deleted
from the extracted slice it gave -1.52 %, and with those on xa and xb deleted
-2.13 %.

Every unit now has a gate track of its own with a grounded track on each side,
and the second c1 unit's track joins c1 through its plate. The d1 and d2 spines
are placed on either side of the latch. Extracted, c1 has 152.6 fF and c2
76.7 fF, c1 to tail 17.6 fF and c2 to tail 8.7 fF, and xa and xb have 11.8 and
10.8 fF. The threshold bench at typ then gave -1.78 %, against -0.469 % for the
landed slice.

The first drawing also let the planted layout fault (the second C1 unit's via
stack stopped at Metal5) through: the stack still reached c1 over the shared
gate track, so no core_decode item failed. With a track per unit the cut leaves
that unit's fingers and reset switch floating, and the core bench gave 10 wrong
decisions in 20 at every corner.

Dump unit left at the old gate load
-----------------------------------

The rest of the shift sat in the extracted source together with the wide
pair. Copies of the threshold run at typ, with the search widened to 0.40 to
0.53, gave:

.. list-table::
   :header-rows: 1

   * - kauri_src
     - kauri_slice
     - threshold
   * - schematic
     - schematic
     - -0.094 % (``signoff sim --schematic``)
   * - schematic
     - extracted, wiring capacitors deleted
     - -0.20 %
   * - extracted, landed layout
     - schematic
     - -1.42 %
   * - extracted
     - schematic
     - -1.62 %
   * - extracted
     - extracted
     - -1.72 %

The source's dump unit stands in for a c2 unit while output 2 is not steered
to a slice, so that out2 (about 80 fF of wiring) carries the same voltage
into C2 at the pin's rising edge as it carries out at the falling edge. Its
gate load was still the landed input unit, 4 um by 1 um, against 24 fingers
of 4 um by 0.5 um on every slice unit, so the dump ended each low time at a
higher voltage than C2 and out2 brought the difference into C2. With the
source's x1 and x2 tracks guarded (see the note on routing and the
threshold) the bench at typ gave -1.41 %. The same run with only the
extracted dump device changed to 96 um by 0.5 um gave +0.28 %.

The dump load is now one finger with its source, drain and well on vdd. It
carries no current, so the narrow-finger rule of the input pair does not
apply, and its well has a tie every 15 um along the finger for the latch-up
rule. A 96 um finger, the full area of an input unit, overshot, because the
slice's pair is bootstrapped by its tail and shows less gate capacitance than
a device with its channel tied to vdd. The threshold bench (``--samples 0``,
core extracted) gave:

.. list-table::
   :header-rows: 1

   * - dump load
     - typ
     - ss_cold
     - ff_hot
     - ss_hot_low
   * - 4 um by 1 um
     - -1.41 %
     -
     -
     - -2.16 %
   * - 96 um by 0.5 um
     - +0.28 %
     - +0.09 %
     - +0.47 %
     - +1.59 %
   * - 68 um by 0.5 um
     - -0.09 %
     - -0.28 %
     - -0.09 %
     - +0.84 %

With the 96 um load the rx bench at ss_hot_low decoded six ones of slice b as
zeros at 4 %. With 68 um it decoded the pattern with no error at ss_hot_low
and at typ (``signoff sim signoff/kauri.toml rx --at alpha_pct=4 --at
f_mhz=6``), and 68 um is kept. ``signoff run signoff/core.toml`` passed with
the 96 um finger; the 68 um finger is checked by CI.
