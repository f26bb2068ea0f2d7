Comparator headroom at ss_cold
==============================

The widened pair described here is not in the product, for the time its
simulation takes (see the note on the widened pair left out).

The project rows headroom_margin and headroom_current hold the comparator's
tail in saturation with both inputs at 0.65 V. The landed slice missed at
ss_hot_low (-96 mV margin, -35 % current) and at ss_cold (-78 mV, -64 %),
because an input unit of 4 um by 1 um at 0.8 uA needed 0.39 to 0.42 V of
source-gate voltage.

The input units were moved deeper into weak inversion by width, with the tail
and its diode widened so that they saturate within about 4 U_T. Each attempt
was run with ``signoff sim signoff/kauri.toml headroom --corner CORNER`` on the
schematic, with 4 um fingers throughout (see the note on wide fingers).

.. list-table::
   :header-rows: 1

   * - attempt
     - input unit
     - tail unit
     - ss_hot_low margin, current
     - ss_cold margin, current
   * - 1 (drawn)
     - 96 um / 0.5 um
     - 64 um / 1 um
     - 57.7 mV, -1.6 %
     - -5.5 mV, -4.5 %
   * - 2
     - 160 um / 0.5 um
     - 128 um / 1 um
     - 78.4 mV, -1.1 %
     - 7.4 mV, -2.8 %
   * - 3
     - 128 um / 0.35 um
     - 128 um / 1 um
     - 75.4 mV, -1.1 %
     - 2.3 mV, -3.1 %

At -40 C a decade of width lowers the source-gate voltage by only about
n U_T ln 10, near 60 mV, so the 50 mV margin at ss_cold would take several
times the width of attempt 2, more than fits under a capacitor unit, and more
gate capacitance on every unit. Attempt 1 met both rows at ss_hot_low, typ and
ff_hot, and headroom_current at ss_cold, with an input unit that fits beside
one capacitor unit, so it is the one drawn. The layout places each 4 um finger
as its own device (see the note on the drawn wide pair).

With the core extracted (``signoff sim signoff/kauri.toml headroom --corner
CORNER``), the drawn slice gave the schematic's figures to within 0.01 mV:

.. list-table::
   :header-rows: 1

   * - corner
     - tail_margin_mv
     - tail_current_error_pct
     - floor_current_error_pct
     - floor_gain_error_pct
   * - typ
     - 189.2
     - -1.12
     - 0.51
     - -99.5
   * - ss_hot_low
     - 58.1
     - -1.57
     - 0.28
     - -99.8
   * - ss_cold
     - -5.2 (miss)
     - -4.43
     - 1.29
     - -93.2 (miss)

headroom_margin therefore still misses at ss_cold. At ss_cold the comparator
inputs never come near 0.65 V in operation, because C1 ends lowest there. The
highest V_C2 of the rx bench at each corner has not been measured yet.

The wide pair has a cost at the bottom of the range. With both inputs at
0.10 V the input pair's source falls below its drains (held near 0.45 V by the
diode loads), so the preamp gain collapses: at ss_cold it falls by 93 % against
its value at 0.40 V (23 % with the landed slice), and by 11 % at 0.20 V and
1.8 % at 0.25 V (schematic runs). The project row floor_gain keeps the case at
0.10 V and misses.
