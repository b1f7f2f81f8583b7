* ============================================================================
* detector.spice    drift-tube detector model for the benches
* ============================================================================

* ----------------------------------------------------------------------------
* rectangular charge pulse
* ----------------------------------------------------------------------------
* Electrons reach the wire, so the current leaves the tube node. The pulse is
* flat for width less one edge, so its area is q whatever the edges.

.subckt detector IN VSS q=100f start=50n width=1n edge=0.1n
ctube tube VSS 20p
rseries tube IN 50
isignal tube VSS pulse(0 {q/width} {start} {edge} {edge} {width-edge} 1)
.ends detector

* two pulses of equal or unequal charge
.subckt detector2 IN VSS q1=200f q2=200f start=50n spacing=500n width=1n edge=0.1n
ctube tube VSS 20p
rseries tube IN 50
isignal1 tube VSS pulse(0 {q1/width} {start} {edge} {edge} {width-edge} 1)
isignal2 tube VSS pulse(0 {q2/width} {start+spacing} {edge} {edge} {width-edge} 1)
.ends detector2

* ----------------------------------------------------------------------------
* ion tail
* ----------------------------------------------------------------------------
* i(t) falls as 1/(1 + t/t0) for the drift of the ions, cut at length, and
* carries q in all. The onset rises over one edge.

.subckt detector_tail IN VSS q=100f start=50n t0=5n length=200n edge=0.1n
ctube tube VSS 20p
rseries tube IN 50
btail tube VSS i = (time > {start} && time < {start+length})
+ ? {q/(t0*ln(1+length/t0))} * min(1, (time-{start})/{edge}) / (1 + (time-{start})/{t0}) : 0
.ends detector_tail

* ----------------------------------------------------------------------------
* tube node as a port
* ----------------------------------------------------------------------------
* For a bench that brings its own charge into the tube node.

.subckt detector_port IN TUBE VSS
ctube TUBE VSS 20p
rseries TUBE IN 50
.ends detector_port
