Noise bench summed the outputs instead of subtracting
=====================================================

The first noise bench formed its third spectrum from the sum of the two source
output currents. The split into common and own noise then came out with the
common part negative and clipped to zero, and the own parts took all the
reference noise. It printed 1.08 mV.

Cause
-----

The controlled sources were chained so that the second added to the first. The
intended node was output 2 minus output 1.

Fix
---

The difference is now built from two current-controlled voltage sources with
gains of +1 and -1. The spectra then split as expected, with the reference's
part common to both outputs.
