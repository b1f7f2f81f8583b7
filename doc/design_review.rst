.. ===========================================================================
.. design_review.rst     review of the channel plan
.. ===========================================================================

Design review
=============

The channel plan was reviewed by hand calculation before design work. The table below lists each finding with its failing case, severity, fix and the bench that covers it. No covering bench has run yet, so the last column names the bench that will cover the finding, and every such row is open in signoff/pending.

== ================================================= ============ ================================================== ===========================
#  Failing case                                      Severity     Fix                                                Covered by (not run yet)
== ================================================= ============ ================================================== ===========================
1  conversion slope 1.25 ns/fC, under 1.35           blocking     R_W set as a ratio to Rf                           linearity, pulse
2  first width late after power-up                   blocking     AC-coupled shaper, holder, power-on reset          startup
3  PMOS pair out of its window at slow_cold          blocking     VBL 1.00 V, NMOS pairs at the baseline             pulse, offset, linearity
4  ENC without source, flicker and fold noise        risk         per-source budget, L 0.5 um, degenerated fold      noise at 27 and 105 C
5  peaking time without the input pole               blocking     three 4.5 ns RC poles, CSA load 0.75 pF            pulse, hot crossing
6  shaper offset times its DC gain                   risk         capacitive gain, holder as DC feedback             offset, holder_loop
7  no path for the V-I current into C_W              blocking     gate-coupled PMOS copy with standing current       linearity, gm_loop
8  offset row read as running at every corner        risk         budget 0.7 fC for a 30-sample estimate             offset at slow_cold
9  holder too weak for start-up or too strong        blocking     power-on reset across C2, holder 2 to 5 us         startup, double
10 slope without R_W load and holder loss            blocking     two-stage amplifier, R_W from a tt run             linearity, pulse
11 GATE range inside no input window                 risk         GATE 0.1 to 0.4 V on a PMOS window comparator      pulse
12 little peaking margin at the hot crossing         minor        CSA gm held at 30 mS at 105 C                      pulse at the hot crossing
== ================================================= ============ ================================================== ===========================
