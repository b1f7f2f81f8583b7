.. ===========================================================================
.. design_failures.rst   design failures met while building
.. ===========================================================================

Design failures
===============

1. Half-supply level in a control block
---------------------------------------

A scratch bench of the comparators wrote ``let half = {vdd}/2`` inside ``.control``. The brace parameter is not substituted there, so every timing measure at half supply failed. The level must be written as a number, or taken from a vector such as ``v(vdd)``.

2. Preamplifier first cut has no operating point
------------------------------------------------

The first tt run of the csa first cut, with the 20 pF detector through 50 ohm and 10 uA into IB, settled with IN and OUT at 4.4 mV and 44 uA from the supply, against about 0.5 V and 2.0 mA planned. The fold source does not conduct and the input device is off, so the loop has settled at its low rail. The cascode gate also sits on the 0.6 V bias diode, which leaves the fold node no headroom at slow_cold. The fix is a separate cascode bias and a start-up check of the loop's operating point before any other bench.

The cascode gate was moved to VSS as a first step. The same tt run then settled with IN and OUT at 0.673 V and 1.02 mA drawn, but a 100 fC pulse moved OUT by only 3.7 mV against 200 mV planned. The fold source sits in triode with 0.12 V across it, so the loop gain is far too low. The csa stays open until the fold source has headroom and the input device carries its planned current.
