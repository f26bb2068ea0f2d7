Threshold search in one transient stepped over its trial edges
==============================================================

The threshold bench runs its whole search in one transient: it halts before
each trial bit of slice b and redraws that bit's sample and latch phases with
``alter``. Its first form redrew each phase as a single pulse. Against a copy
of the same deck in which every trial ran from the operating point, it gave
the same threshold in four of seven samples and two or three search steps
(0.375 to 0.56 % of the period) more in the other three: 1.03125 against
0.46875 % at typ sample 12, 0.84375 against 0.46875 % at ss_cold sample 4 and
1.59375 against 1.21875 % at ss_hot_low sample 15. In the same run of all 80
samples, ff_hot sample 15 stopped on the time step 0.3 ns before the fall of
its second trial bit.

Cause
-----

An ngspice pulse source keeps the time of the next breakpoint that it has
scheduled, and schedules another only once the run passes that time.
``alter`` changes the waveform but leaves that time as it was. After the first
trial's single pulse the source had scheduled its next edge one period of the
pulse later, a full second, so no edge of a later trial pulse was a
breakpoint. The trial bit's rise still fell on the integrate phase's edge, but
its fall was crossed in one step of 0.2 to 0.8 ns, and at typ sample 12 c2b
ended the second trial bit short of about 0.4 % of the period's charge. The
first trial of every sample was right, because the periodic warm-up pulse had
left its next edge at that trial's rise.

Fix
---

Each redrawn pulse repeats every two periods, as the phases do in the
netlist, so the breakpoint left by one trial's pulse falls on the next trial's
rise, and its values are written from a vector, which keeps every digit. Every
trial edge of typ sample 12 then has a time point at its start, and the search
gives 0.46875 %, the figure of the copy that runs each trial from the
operating point.
