import sys
KIT = "sky130_fd_pr/"
MOS_EXTRA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
PINS = {"nfet": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
        "pfet": [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
        "res": [("P", 0, -30), ("M", 0, 30), ("B", -20, 0)],
        "cap": [("c0", 0, -30), ("c1", 0, 30)]}
def build(title, desc, ports, devices, path):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append("T {%s  %s} 0 -400 0 0 0.4 0.4 {}" % (title, desc))
    lab = 0
    for i, (pname, kind) in enumerate(ports):
        sym = {"in": "ipin", "out": "opin", "io": "iopin"}[kind]
        out.append("C {devices/%s.sym} %d -300 0 0 {name=p%d lab=%s}" % (sym, i * 100, i + 1, pname))
    for i, d in enumerate(devices):
        x, y = (i % 8) * 300, (i // 8) * 300
        k = d["kind"]
        if k in ("nfet", "pfet"):
            mod = k + "_01v8"
            attr = "name=%s L=%s W=%s nf=%s mult=1 %s model=%s spiceprefix=X" % (
                d["name"], d["L"], d["W"], d.get("nf", 1), MOS_EXTRA, mod)
            sym = KIT + mod + ".sym"
        elif k == "res":
            attr = "name=%s W=%s L=%s model=res_high_po spiceprefix=X mult=1" % (d["name"], d["W"], d["L"])
            sym = KIT + "res_high_po.sym"
        else:
            attr = "name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X" % (d["name"], d["W"], d["L"])
            sym = KIT + "cap_mim_m3_1.sym"
        out.append("C {%s} %d %d 0 0 {%s}" % (sym, x, y, attr))
        for (pin, dx, dy), net in zip(PINS[k], d["nets"]):
            lab += 1
            out.append("C {devices/lab_pin.sym} %d %d 0 0 {name=l%d sig_type=std_logic lab=%s}" % (x + dx, y + dy, lab, net))
        out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (d["why"], x - 60, y + 60))
    open(path, "w").write("\n".join(out) + "\n")

def sym(title, ports, path):
    out = ["v {xschem version=3.4.5 file_version=1.2}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "G {}", "V {}", "S {}", "E {}",
           "T {%s} -60 -%d 0 0 0.3 0.3 {}" % (title, 20 * len(ports) + 40),
           "B 4 -60 -%d 60 %d {}" % (20 * len(ports), 20 * len(ports) - 20 + 20)]
    for i, (p, kind) in enumerate(ports):
        y = -20 * len(ports) + 20 + 40 * i // 2 * 1
        y = -20 * len(ports) + 20 + 20 * i
        d = {"in": "in", "out": "out", "io": "inout"}[kind]
        out.append("B 5 -62.5 %g -57.5 %g {name=%s dir=%s}" % (y - 2.5, y + 2.5, p, d))
        out.append("L 4 -80 %d -60 %d {}" % (y, y))
        out.append("T {%s} -55 %d 0 0 0.2 0.2 {}" % (p, y - 6))
    open(path, "w").write("\n".join(out) + "\n")
