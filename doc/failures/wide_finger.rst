Comparator input units drawn as one wide finger
===============================================

The widened pair described here is not in the product, for the time its
simulation takes (see the note on the widened pair left out).

The first attempt at the headroom fix widened the comparator's input units and
tail devices as single fingers (32 to 80 um). The headroom bench got worse, not
better: at ss_hot_low the tail current with both inputs at 0.65 V fell by 41 to
86 % against 35 % before.

Cause. A DC sweep of lone sg13_lv_pmos devices at ss and 85 C, source at 1.0 V,
gave a 32 um by 1 um single finger half the drain current of a 4 um by 1 um
finger at the same bias, while the same 32 um as eight 4 um fingers gave eight
times the current. The kit's model set does not scale a single finger that wide
as the device would.

Fix. The wide devices of the headroom attempts are split into 4 um fingers
(input units 24 fingers of 4 um by 0.5 um, tail and its diode 16 fingers of
4 um by 1 um), and the attempts in the note on headroom at ss_cold were run
that way. The drawn slice has the same fingers, each a single-finger device
of its own (subcircuits kauri_slice_input and kauri_slice_tail).
