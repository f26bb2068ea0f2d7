Threshold bench read the source's own nodes
===========================================

The first threshold bench measured the first bit integrated after the
operating point. It printed +2.65 % at typical, against a few hundredths of a
percent once fixed.

Cause
-----

Output 1 and output 2 of kauri_src each have their own node (cascode drains,
steering switches and wiring, some tens of femtofarads). At the operating point
the outputs were steered nowhere, so both nodes sat near the supply. When they
joined C1 and C2 at the first rising edge they carried that charge in, and the
dump unit had not yet been charged to C1's end voltage. The error was that of
the first period alone and would never appear in the receiver.

Fix
---

The bench now integrates a warm-up bit on slice b and one on slice a before
slice b integrates the measured bit, so both output nodes and the dump unit
hold the voltages they have in steady operation. Capacitor nodes start at 0 V
by ``.ic``. With duty 50 % at typical, V_C2 and V_C1 then differ by 4 uV at the
end of the measured period.
