.. ===========================================================================
.. design_failures.rst   design failures met while building
.. ===========================================================================

Design failures
===============

1. First-cut deadline missed
----------------------------

The first cut of all eight leaf blocks was split among three designers with a fixed hand-back time. Only csa, disc, rundown_cmp, wilk_ctrl and inject were drawn, and none was simulated by the hand-back. The cause was lost working time, not a circuit fault. The fix is to land the drawn blocks with every row open and to simulate each block before the channel is assembled.

2. Half-supply level in a control block
---------------------------------------

A scratch bench of the comparators wrote ``let half = {vdd}/2`` inside ``.control``. The brace parameter is not substituted there, so every timing measure at half supply failed. The level must be written as a number, or taken from a vector such as ``v(vdd)``.
