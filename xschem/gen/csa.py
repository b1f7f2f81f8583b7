import sys; sys.path.insert(0, "xschem/gen")
from sch_writer import build, sym
ports = [("IN", "in"), ("OUT", "out"), ("IB", "in"), ("VDD", "io"), ("VSS", "io")]
dev = [
 dict(kind="nfet", name="MNB", W=2, L=1, nets=["IB", "IB", "VSS", "VSS"], why="bias diode 10 uA"),
 dict(kind="nfet", name="MNM1", W=2, L=1, nets=["PG", "IB", "VSS", "VSS"], why="fold bias copy 10 uA"),
 dict(kind="nfet", name="MNM2", W=2, L=1, nets=["PG", "IB", "VSS", "VSS"], why="fold bias copy 10 uA"),
 dict(kind="pfet", name="MPB", W=2, L=0.5, nets=["PG", "PG", "PBS", "VDD"], why="fold replica 1 to 100"),
 dict(kind="res", name="RB", W=0.69, L=31.8, nets=["VDD", "PBS", "VSS"], why="replica degeneration 15k"),
 dict(kind="pfet", name="MPT", W=200, L=0.5, nf=20, nets=["X", "PG", "SRC", "VDD"], why="fold source 2 mA"),
 dict(kind="res", name="RS", W=5.73, L=2.6, nets=["VDD", "SRC", "VSS"], why="degeneration 150 ohm for low gm"),
 dict(kind="nfet", name="M1", W=300, L=0.5, nf=30, nets=["X", "IN", "VSS", "VSS"], why="input 30 mS at 1.6 mA"),
 dict(kind="pfet", name="MPC", W=40, L=0.5, nf=4, nets=["OUT", "VSS", "X", "VDD"], why="cascode gate on VSS for fold headroom"),
 dict(kind="nfet", name="MNL", W=80, L=1, nf=8, nets=["OUT", "IB", "VSS", "VSS"], why="output sink 40 to 1"),
 dict(kind="res", name="RF", W=1.41, L=39, nets=["OUT", "IN", "VSS"], why="Rf 9k for 4.5 ns"),
 dict(kind="cap", name="CF", W=15.8, L=15.8, nets=["OUT", "IN"], why="Cf 0.5 pF for 2 mV per fC"),
]
build("csa.sch", "charge preamplifier, folded cascode", ports, dev, "xschem/csa.sch")
sym("csa", ports, "xschem/csa.sym")
