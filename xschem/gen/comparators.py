# ============================================================================
# gen.py          writes the disc, rundown_cmp and wilk_ctrl schematics
# ============================================================================
import sys

KIT = "sky130_fd_pr/"
MOS_EXTRA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
OFFS = {"n": {"g": (-20, 0), "b": (20, 0), "d": (20, -30), "s": (20, 30)},
        "p": {"g": (-20, 0), "b": (20, 0), "s": (20, -30), "d": (20, 30)},
        "c": {"c0": (0, -30), "c1": (0, 30)},
        "w": {"p": (0, -30), "m": (0, 30)}}


class Sheet:
    def __init__(self, name, about, ports):
        self.name, self.about, self.ports = name, about, ports
        self.lines, self.index, self.label = [], 0, 0

    def place(self):
        x = (self.index % 8) * 260
        y = (self.index // 8) * 200 + 300
        self.index += 1
        return x, y

    def pins(self, x, y, kind, nets):
        for pin, net in nets.items():
            dx, dy = OFFS[kind][pin]
            self.label += 1
            self.lines.append(f"C {{devices/lab_pin.sym}} {x+dx} {y+dy} 0 0 "
                              f"{{name=l{self.label} sig_type=std_logic lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x+30} {y+35} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, d, g, s, w, l, why, b=None):
        x, y = self.place()
        b = b or ("VSS" if kind == "n" else "VDD")
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        self.lines.append(f"C {{{KIT}{model}.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} nf=1 mult=1 "
                          f"{MOS_EXTRA} model={model} spiceprefix=X}}")
        self.pins(x, y, kind, {"d": d, "g": g, "s": s, "b": b})
        self.text(x, y, why)

    def cap(self, name, top, bottom, w, l, why):
        x, y = self.place()
        self.lines.append(f"C {{{KIT}cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                          f"W={w} L={l} MF=1 spiceprefix=X}}")
        self.pins(x, y, "c", {"c0": top, "c1": bottom})
        self.text(x, y, why)

    def wire(self, name, net, value):
        x, y = self.place()
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.pins(x, y, "w", {"p": net, "m": "VSS"})
        self.text(x, y, "wire load")

    # static gates
    def inv(self, name, a, y, wn=0.5, wp=1.0, why="logic inverter"):
        self.mos("n", f"MN{name}", y, a, "VSS", wn, 0.15, why)
        self.mos("p", f"MP{name}", y, a, "VDD", wp, 0.15, why)

    def nor(self, name, ins, y):
        for i, a in enumerate(ins):
            self.mos("n", f"MN{name}{i}", y, a, "VSS", 0.5, 0.15, "logic nor")
        node = "VDD"
        for i, a in enumerate(ins):
            nxt = y if i == len(ins) - 1 else f"{name}_{i}"
            self.mos("p", f"MP{name}{i}", nxt, a, node, 1.0 * len(ins), 0.15, "nor pull-up stack")
            node = nxt

    def nand(self, name, ins, y):
        node = "VSS"
        for i, a in enumerate(ins):
            nxt = y if i == len(ins) - 1 else f"{name}_{i}"
            self.mos("n", f"MN{name}{i}", nxt, a, node, 0.5 * len(ins), 0.15, "nand pull-down stack")
            node = nxt
        for i, a in enumerate(ins):
            self.mos("p", f"MP{name}{i}", y, a, "VDD", 1.0, 0.15, "logic nand")

    def write(self, folder):
        head = [
            "v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
            f"T {{{'=' * 60}}} 0 0 0 0 0.3 0.3 {{}}",
            f"T {{{self.name}.sch    {self.about}}} 0 30 0 0 0.3 0.3 {{}}",
            f"T {{{'=' * 60}}} 0 60 0 0 0.3 0.3 {{}}"]
        for i, (port, kind) in enumerate(self.ports):
            sym = {"i": "ipin", "o": "opin", "b": "iopin"}[kind]
            head.append(f"C {{devices/{sym}.sym}} {i * 120} 150 0 0 {{name=p{i + 1} lab={port}}}")
        with open(f"{folder}/{self.name}.sch", "w") as f:
            f.write("\n".join(head + self.lines) + "\n")
        sym = ["v {xschem version=3.4.5 file_version=1.2}",
               'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
               "G {}", "V {}", "S {}", "E {}",
               f"T {{{'=' * 30}}} -80 -{30 + 20 * len(self.ports)} 0 0 0.2 0.2 {{}}",
               f"T {{{self.name}.sym    {self.about}}} -80 -{15 + 20 * len(self.ports)} 0 0 0.2 0.2 {{}}",
               f"B 4 -60 -{10 + 10 * len(self.ports)} 60 {10 + 10 * len(self.ports)} {{}}"]
        for i, (port, kind) in enumerate(self.ports):
            y = -10 * len(self.ports) + 20 * i
            x = -80 if kind == "i" else 80
            direction = {"i": "in", "o": "out", "b": "inout"}[kind]
            sym.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
            sym.append(f"L 4 {x} {y} {x // 4 * 3} {y} {{}}")
            sym.append(f"T {{{port}}} {x // 4 * 3 + (3 if x < 0 else -30)} {y - 6} 0 0 0.15 0.15 {{}}")
        with open(f"{folder}/{self.name}.sym", "w") as f:
            f.write("\n".join(sym) + "\n")


# ----------------------------------------------------------------------------
# disc
# ----------------------------------------------------------------------------
def disc(p):
    s = Sheet("disc", "hysteresis comparator for the shaper output",
              [("SH", "i"), ("THR", "i"), ("OUT", "o"), ("IB", "i"), ("VDD", "b"), ("VSS", "b")])
    s.mos("n", "M0", "IB", "IB", "VSS", 2, 1, "bias diode for 10 uA")
    s.mos("n", "M1", "TAIL", "IB", "VSS", p["tail"], 1, "tail, 8x the diode")
    s.mos("n", "M2", "A", "SH", "TAIL", 5, 2, "input pair, 10 um2 for offset")
    s.mos("n", "M3", "B", "THR", "TAIL", 5, 2, "input pair, 10 um2 for offset")
    s.mos("p", "M4", "A", "A", "VDD", p["wd"], 0.5, "diode load")
    s.mos("p", "M5", "B", "B", "VDD", p["wd"], 0.5, "diode load")
    s.mos("p", "M6", "A", "B", "VDD", p["wx"], 0.5, "cross-coupled, sets hysteresis")
    s.mos("p", "M7", "B", "A", "VDD", p["wx"], 0.5, "cross-coupled, sets hysteresis")
    s.mos("p", "M8", "C", "B", "VDD", p["wd"], 0.5, "second stage, copies the load")
    s.mos("p", "M9", "O2", "A", "VDD", p["wd"], 0.5, "second stage, copies the load")
    s.mos("n", "M10", "C", "C", "VSS", 2, 0.5, "second stage mirror")
    s.mos("n", "M11", "O2", "C", "VSS", 2, 0.5, "second stage mirror")
    s.inv("12", "O2", "OUT", 1, 2, "output inverter, drives wilk_ctrl")
    s.wire("C1", "TAIL", "2f")
    s.write("xschem")


# ----------------------------------------------------------------------------
# rundown_cmp
# ----------------------------------------------------------------------------
def rundown(p):
    s = Sheet("rundown_cmp", "rundown comparator on the integrating capacitor",
              [("CW", "i"), ("VREF", "i"), ("OUT", "o"), ("IB", "i"), ("VDD", "b"), ("VSS", "b")])
    s.mos("n", "M0", "IB", "IB", "VSS", 2, 1, "bias diode for 10 uA")
    s.mos("n", "M1", "PB", "IB", "VSS", 2, 1, "10 uA to the pmos diode")
    s.mos("p", "M2", "PB", "PB", "VDD", 4, 1, "pmos bias diode")
    s.mos("p", "M3", "TAIL", "PB", "VDD", p["tail"], 1, "tail current")
    s.mos("p", "M4", "D1", "CW", "TAIL", 10, 1, "input pair, wide for low vgs")
    s.mos("p", "M5", "O1", "VREF", "TAIL", 10, 1, "input pair, wide for low vgs")
    s.mos("n", "M6", "D1", "D1", "VSS", 2, 1, "mirror load")
    s.mos("n", "M7", "O1", "D1", "VSS", 2, 1, "mirror load")
    s.mos("n", "M8", "O2", "O1", "VSS", 2, 1, "second stage, matches the load")
    s.mos("p", "M9", "O2", "PB", "VDD", p["second"], 1, "second stage source")
    s.inv("10", "O2", "O3")
    s.inv("11", "O3", "OUTN")
    s.inv("12", "OUTN", "OUT")
    s.write("xschem")


# ----------------------------------------------------------------------------
# wilk_ctrl
# ----------------------------------------------------------------------------
def control(p):
    s = Sheet("wilk_ctrl", "window one-shot and output latch",
              [("DISC", "i"), ("CMP", "i"), ("GATE", "i"), ("POR", "i"), ("OUT", "o"),
               ("INTEG", "o"), ("RUN", "o"), ("CLAMP", "o"), ("IB", "i"), ("VDD", "b"), ("VSS", "b")])

    # ramp and window comparator
    s.mos("n", "M0", "IB", "IB", "VSS", 2, 1, "bias diode for 10 uA")
    s.mos("n", "M1", "PB", "IB", "VSS", 1, 1, "half copy, 5 uA")
    s.mos("p", "M2", "PB", "PB", "VDD", 2, 1, "pmos bias diode")
    s.mos("p", "M3", "RAMP", "PB", "VDD", 2, 1, "ramp source, 5 uA")
    s.cap("C0", "RAMP", "VSS", p["cap"], p["cap"], "ramp capacitor, sets the window")
    s.mos("n", "M4", "RAMP", "QN", "VSS", 1, 0.15, "ramp reset switch")
    s.mos("p", "M5", "TAIL", "PB", "VDD", 2, 1, "comparator tail 5 uA")
    s.mos("p", "M6", "D1", "RAMP", "TAIL", 4, 1, "input pair")
    s.mos("p", "M7", "O1", "GATE", "TAIL", 4, 1, "input pair")
    s.mos("n", "M8", "D1", "D1", "VSS", 1, 1, "mirror load")
    s.mos("n", "M9", "O1", "D1", "VSS", 1, 1, "mirror load")
    s.inv("10", "O1", "EXPN")
    s.inv("11", "EXPN", "EXP")

    # arm, window and output latches
    s.inv("12", "DISC", "DISCN")
    s.inv("13", "POR", "PORN")
    s.nor("14", ["DISCN", "B", "POR"], "SET")
    s.nand("15", ["CMP", "W"], "DONEN")
    s.nand("16", ["DONEN", "PORN"], "RESET")
    s.nor("17", ["SET", "Q"], "QN")
    s.nor("18", ["RESET", "QN"], "Q")
    s.nor("19", ["EXP", "W"], "WN")
    s.nor("20", ["QN", "WN"], "W")
    s.nand("21", ["QN", "PORN"], "ARMSET")
    s.nor("22", ["DISC", "Q", "POR"], "ARMRESET")
    s.nor("23", ["ARMSET", "B"], "BN")
    s.nor("24", ["ARMRESET", "BN"], "B")

    # outputs
    s.inv("25", "QN", "OUT", 2, 4, "output driver, 50 fF load")
    s.inv("26", "Q", "CLAMP", 1, 2, "clamp driver")
    s.nor("27", ["QN", "W"], "INTEG")
    s.nor("28", ["QN", "WN"], "RUN")
    s.wire("C1", "RAMP", "2f")
    s.write("xschem")


if __name__ == "__main__":
    disc({"tail": 16, "wd": 4, "wx": float(sys.argv[1]) if len(sys.argv) > 1 else 4.4})
    rundown({"tail": 6, "second": 2})
    control({"cap": float(sys.argv[2]) if len(sys.argv) > 2 else 22})
