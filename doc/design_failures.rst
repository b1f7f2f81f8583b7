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

3. Bias-current noise reaches OUT_SH
------------------------------------

The first channel noise run (noise bench, tt, 27 C, schematic) gave an ENC of 5051 e against the 2500 e limit, and 5788 e at 105 C. The per-device listing of the same .noise run put the csa's IB diode (915 uV of the 1572 uV rms at OUT_SH), the bias block's mirror chain and the csa's fold and sink mirrors at the top. Their current noise is multiplied by mirror ratios of 100 to 200 into the fold node. The signal is shaped by Rf Cf, but the shaper passes voltage noise at the csa output flat (C1/C2) from the holder corner near 50 kHz up to the 4.5 ns poles, so bias noise in that band is not removed. The fix is to filter the fold-source and sink gates with a res_high_po and MIM low-pass well below the holder corner, and to give the shaper amplifier a larger input pair for its flicker noise.

These are the recorded attempts at the ENC row, each from the noise bench at tt on the schematic.

1. First channel run: 5051 e at 27 C, 5788 e at 105 C.
2. RC filters of 1.2 us on the fold-source gate and 0.32 us on the sink and cascode gates, the output sink halved, the shaper input pair doubled in width with 40% more current: 2732 e at 27 C, 3124 e at 105 C. A 4.5 us filter on the fold-source gate gave 2723 e but left the csa output still settling at 10 us after power-up, so the start-up row missed. The remaining listing is the csa input device (485 uV at OUT_SH), the 50 ohm source (335 uV), Rf (235 uV), the shaper amplifier pair (300 uV), R1 (220 uV), the output sink (207 uV), the baseline holder (321 uV) and the Wilkinson loop amplifier (261 uV), with about 2.98 e per uV. The 50 ohm source, Rf, R1 and the input device's thermal noise alone set about 1870 e at 27 C and 2160 e at 105 C. The holder's share is close to kT/C2 for each of its devices and does not fall with its speed.

4. Loop-gain current ratio with the wrong sign
----------------------------------------------

The first loop-gain benches gave a csa phase margin of 288 degrees, because the current ratio of the double injection was taken as i/(1 + i) where it must be -i/(1 + i), with i the probe current from the driving side into the loaded side. A two-pole test loop with an ideal driving side had not shown the error, since there the current ratio is very large and the result does not depend on it. A csa-like test loop (gm into a loaded output, Rf and Cf into 20 pF) did show it against the hand result. With the sign mended both test loops agree with the hand result (crossover and phase within 0.1%), and the csa loop gives 107 degrees at tt.

5. Self-test co-simulation stepped back in time
-----------------------------------------------

The first whole sign-off run stopped the selftest bench at fast_hot with "time reversal in Icarus Shim VPI". The d_cosim model had an output delay of 5 ps, so Icarus ran 5 ps ahead of each input event, and an analog step that ngspice accepted inside those 5 ps left ngspice behind Icarus, which cannot step back. The fix is an output delay of zero on the d_cosim model, after which the bench ran at all three corners with no such message in its logs.

6. Two loop probes sharing one VBL
----------------------------------

The gm_loop bench first gave a peak phase margin of 44.4 degrees at tt and 35.2 degrees at fast_hot. Its voltage-injection and current-injection copies of the core took VBL from one bench source through 100 ohm, and the 1 A current injection at XS of one copy reached the shared VBL through the input pair and disturbed the loop of the other, with a false resonance near 30 MHz. With its own references and bias in each copy the bench gives 69.4, 78.5 and 62.1 degrees at tt, slow_cold and fast_hot, in line with a single-circuit run of the two injections one after the other and with a direct break at the XS gate (71.8 degrees at the tt peak). The core was not changed.
