from sheet import Sheet, write_all

GENERATOR = "xschem/gen/clocks.py"


class Grid:
    def __init__(self, name, ports, columns=6):
        self.sheet = Sheet(name, GENERATOR)
        for port, direction in ports:
            self.sheet.port(port, direction)
        self.columns = columns
        self.slot = 0

    def cell(self):
        column = self.slot % self.columns
        row = self.slot // self.columns
        self.slot += 1
        return 400 + column * 360, row * 180

    def section(self, title):
        if self.slot % self.columns:
            self.slot += self.columns - self.slot % self.columns
        self.sheet.text(340, (self.slot // self.columns) * 180 - 100, title, size=0.4)

    def text(self, words):
        x, y = self.cell()
        self.sheet.text(x - 40, y - 20, words, size=0.25)

    def mos(self, kind, name, W, L, drain, gate, source, body=None, note=None, nf=1):
        x, y = self.cell()
        if body is None:
            body = "vss" if kind.startswith("n") else "vdd"
        self.sheet.mos(kind, name, x, y, drain, gate, source, body, W=W, L=L, nf=nf, note=note)

    def capacitor(self, name, value, net, note=None):
        x, y = self.cell()
        self.sheet.capacitor(name, x, y, net, value, note=note)

    def inverter(self, name, a, y, n_width, p_width, note=None):
        self.mos("pfet_01v8", f"MP{name}", p_width, 0.15, y, a, "vdd", note=note)
        self.mos("nfet_01v8", f"MN{name}", n_width, 0.15, y, a, "vss")

    def nand(self, name, inputs, y, n_width, p_width, note=None):
        for i, a in enumerate(inputs):
            self.mos("pfet_01v8", f"MP{name}{i}", p_width, 0.15, y, a, "vdd", note=note if i == 0 else None)
        chain = [y] + [f"{name}_s{i}" for i in range(len(inputs) - 1)] + ["vss"]
        for i, a in enumerate(inputs):
            self.mos("nfet_01v8", f"MN{name}{i}", n_width, 0.15, chain[i], a, chain[i + 1])

    def nor(self, name, inputs, y, n_width, p_width, note=None):
        chain = ["vdd"] + [f"{name}_s{i}" for i in range(len(inputs) - 1)] + [y]
        for i, a in enumerate(inputs):
            self.mos("pfet_01v8", f"MP{name}{i}", p_width, 0.15, chain[i + 1], a, chain[i],
                     note=note if i == 0 else None)
        for i, a in enumerate(inputs):
            self.mos("nfet_01v8", f"MN{name}{i}", n_width, 0.15, y, a, "vss")

    # clocked inverter, drives y while enable is high
    def tristate(self, name, a, y, enable, enable_n, n_width, p_width, note=None):
        self.mos("pfet_01v8", f"MP{name}a", p_width, 0.15, f"{name}_p", a, "vdd", note=note)
        self.mos("pfet_01v8", f"MP{name}b", p_width, 0.15, y, enable_n, f"{name}_p")
        self.mos("nfet_01v8", f"MN{name}b", n_width, 0.15, y, enable, f"{name}_n")
        self.mos("nfet_01v8", f"MN{name}a", n_width, 0.15, f"{name}_n", a, "vss")


# q is the inverse of d after each rising clock edge, and reset_n low holds q high or low
def tspc_flop(grid, tag, clock, d, q, sizes, reset_high=False, notes=None, reset_n="rst_n", reset="rst",
              clock_at_bottom=False):
    notes = notes or {}
    x, y, a, b, c, e = (f"{node}{tag}" for node in "xyabce")
    grid.mos("pfet_01v8", f"MP{tag}1", sizes["p1"], 0.15, a, d, "vdd", note=notes.get("p1"))
    grid.mos("pfet_01v8", f"MP{tag}2", sizes["p1"], 0.15, x, clock, a)
    grid.mos("nfet_01v8", f"MN{tag}1", sizes["n1"], 0.15, x, d, "vss", note=notes.get("n1"))
    grid.mos("pfet_01v8", f"MP{tag}3", sizes["p3"], 0.15, y, clock, "vdd", note=notes.get("p3"))
    grid.mos("nfet_01v8", f"MN{tag}2", sizes["n2"], 0.15, y, x, b, note=notes.get("n2"))
    grid.mos("pfet_01v8", f"MP{tag}4", sizes["p4"], 0.15, q, y, "vdd", note=notes.get("p4"))
    top, bottom = (y, clock) if clock_at_bottom else (clock, y)
    grid.mos("nfet_01v8", f"MN{tag}4", sizes["n4"], 0.15, q, top, c, note=notes.get("n4"))
    if reset_high:
        grid.mos("nfet_01v8", f"MN{tag}3", sizes["n2"], 0.15, b, clock, "vss")
        grid.mos("nfet_01v8", f"MN{tag}5", sizes["n4"], 0.15, c, bottom, e)
        grid.mos("nfet_01v8", f"MN{tag}6", sizes["n4"], 0.15, e, reset_n, "vss", note="reset opens the q pull-down")
        grid.mos("pfet_01v8", f"MP{tag}5", 0.42, 0.15, q, reset_n, "vdd", note="reset pulls q high")
    else:
        grid.mos("nfet_01v8", f"MN{tag}3", sizes["n2"], 0.15, b, clock, e)
        grid.mos("nfet_01v8", f"MN{tag}6", sizes["n2"], 0.15, e, reset_n, "vss", note="reset opens the eval stack")
        grid.mos("nfet_01v8", f"MN{tag}5", sizes["n4"], 0.15, c, bottom, "vss")
        grid.mos("pfet_01v8", f"MP{tag}5", 0.42, 0.15, y, reset_n, "vdd", note="reset holds y high")
        grid.mos("nfet_01v8", f"MN{tag}7", 0.42, 0.15, q, reset, "vss", note="holds q low with its clock stopped")


# falling-edge flop with asynchronous clear, master open while clock is high
def static_flop(grid, tag, d, q, clock, clock_n, clear, note=None, slave=(0.42, 0.84), output=(0.84, 1.68)):
    grid.tristate(f"{tag}i", d, f"{tag}a", clock, clock_n, 0.42, 0.84, note=note or "master input, open on ck high")
    grid.nor(f"{tag}m", [f"{tag}a", clear], f"{tag}b", 0.42, 0.84, note="clear forces master")
    grid.tristate(f"{tag}k", f"{tag}b", f"{tag}a", clock_n, clock, 0.42, 0.42, note="weak master keeper")
    grid.tristate(f"{tag}t", f"{tag}b", f"{tag}c", clock_n, clock, *slave, note="slave input, open on ck low")
    grid.nor(f"{tag}s", [f"{tag}c", clear], q, *output, note="clear forces q low")
    grid.tristate(f"{tag}h", q, f"{tag}c", clock, clock_n, 0.42, 0.42, note="weak slave keeper")


# divider stage widths, p1 also sizes the second device of its stack
DIVIDER_SIZES = [
    dict(p1=2.0, n1=1.0, p3=2.0, n2=2.0, p4=3.0, n4=2.0),
    dict(p1=1.2, n1=0.6, p3=1.2, n2=1.6, p4=2.4, n4=1.2),
    dict(p1=0.8, n1=0.42, p3=0.8, n2=1.2, p4=2.0, n4=0.8),
    dict(p1=0.8, n1=0.42, p3=0.8, n2=1.2, p4=2.0, n4=0.8),
    dict(p1=0.8, n1=0.42, p3=0.8, n2=1.2, p4=2.0, n4=0.8),
]

POSTDIVIDER_SIZES = dict(p1=1.5, n1=0.75, p3=1.5, n2=3.0, p4=3.0, n4=1.5)


def reset_release(grid, slave_n_width=0.84, slave_p_width=1.68):
    grid.section("reset: asserted at once, released on a falling ck edge")
    grid.inverter("r", "rst_n", "rst", 0.42, 0.84, note="local reset, slow is fine")
    grid.inverter("k", "ck", "ckn", 0.84, 1.68, note="must pass the highest ck")
    grid.tristate("sm", "rst_n", "rsm", "ck", "ckn", 0.84, 1.68, note="c2mos master, open while ck is high")
    grid.tristate("ss", "rsm", "rsync", "ckn", "ck", slave_n_width, slave_p_width,
                  note="c2mos slave: a held tspc output dips on every edge, this one does not")


def divider():
    grid = Grid("divider", [("vdd", "inout"), ("vss", "inout"), ("ck", "in"), ("rst_n", "in"), ("fb_clk", "out")])
    first = dict(p1="stack of two, sized for 3.75 GHz", n1="x pull-down, half the stack",
                 p3="precharge within half a cycle", n2="three-high stack, 2x for speed",
                 p4="q rise drives next stage and feedback", n4="two-high stack")
    clocks = ["ck", "q1", "q2", "q3", "q4"]

    reset_release(grid)
    grid.nand("e", ["rst_n", "rsync"], "rst_e", 0.84, 0.84, note="fans out to every stage")
    grid.inverter("e", "rst_e", "rst_ne", 1.0, 2.0)
    grid.text("stage 1 is held with q1 high, so after any release q1 falls on the first rising ck edge "
              "and rises on the second")

    for i, sizes in enumerate(DIVIDER_SIZES):
        grid.section(f"stage {i + 1}")
        if i == 0:
            notes = first
        elif i == 1:
            notes = {"p1": "smaller at 1.6 GHz", "p4": "wide q pull-up for restart lag"}
        else:
            notes = {"p1": "small, 800 MHz and below", "p4": "wide q pull-up for restart lag"}
        tspc_flop(grid, str(i + 1), clocks[i], f"q{i + 1}", f"q{i + 1}", sizes, reset_high=i == 0, notes=notes,
                  reset_n="rst_ne", reset="rst_e")
        if i == 1:
            grid.mos("nfet_01v8", "MN2x", 0.42, 0.15, "x2", "rst_e", "vss",
                     note="holds x2 low, so stage 2 cannot fire on release while q1 is high")

    grid.section("output buffer and loads")
    grid.inverter("o1", "q5", "fbn", 1.0, 2.0, note="fanout 3 into the output stage")
    grid.inverter("o2", "fbn", "fb_clk", 3.0, 6.0, note="drives tdc front end, logic and route")
    grid.capacitor("C1", "4f", "q1", note="wire q1 est")
    grid.capacitor("C2", "3f", "q2", note="wire q2 est")
    grid.capacitor("C3", "3f", "q3", note="wire q3 est")
    grid.capacitor("C4", "3f", "q4", note="wire q4 est")
    grid.capacitor("C5", "3f", "q5", note="wire q5 est")
    grid.capacitor("C6", "5f", "ck", note="wire ck est")
    grid.capacitor("C7", "2f", "fbn", note="wire fbn est")
    grid.capacitor("C8", "20f", "fb_clk", note="route to tdc and logic est")
    return grid.sheet


def postdiv():
    grid = Grid("postdiv", [("vdd", "inout"), ("vss", "inout"), ("ck", "in"), ("rst_n", "in"),
                            ("d2", "out"), ("d4", "out"), ("d8", "out")])
    sizes = POSTDIVIDER_SIZES

    # the release must reach every flop within one low phase of ck at ss, 1.71 V (under 160 ps), or the
    # toggle and the johnson rings start a ck edge apart and d8 no longer falls with d2 and d4
    reset_release(grid, slave_n_width=1.68, slave_p_width=5.0)
    grid.mos("pfet_01v8", "MPg0", 1.5, 0.15, "rst_e", "rst_n", "vdd", note="fans out to every flop")
    grid.mos("pfet_01v8", "MPg1", 1.5, 0.15, "rst_e", "rsync", "vdd")
    grid.mos("nfet_01v8_lvt", "MNg0", 6.0, 0.15, "rst_e", "rst_n", "g_s0", nf=2,
             note="release edge: wide lvt stack")
    grid.mos("nfet_01v8_lvt", "MNg1", 6.0, 0.15, "g_s0", "rsync", "vss", nf=2)
    grid.mos("pfet_01v8", "MPg", 16.0, 0.15, "rst_ne", "rst_e", "vdd", nf=4,
             note="releases every flop within the low phase")
    grid.mos("nfet_01v8", "MNg", 2.0, 0.15, "rst_ne", "rst_e", "vss")
    grid.text("every flop runs on ck and feeds the next directly, so no path has logic between flops")
    reset = dict(reset_n="rst_ne", reset="rst_e", clock_at_bottom=True)

    grid.section("divide by 2: toggle")
    tspc_flop(grid, "t", "ck", "t1", "t1", sizes, notes=dict(
        p1="every flop at ck rate, one size", n2="wide, y falls before q can sag",
        p4="drives next flop and buffer", n4="y on top: a held q sags less, still fast at ss_hot"), **reset)

    grid.section("divide by 4: two-flop johnson")
    tspc_flop(grid, "f1", "ck", "f2n", "f1", sizes, **reset)
    tspc_flop(grid, "f2", "ck", "f1", "f2", sizes, **reset)
    grid.inverter("f", "f2", "f2n", 0.84, 1.68, note="twist of the johnson ring")

    grid.section("divide by 8: four-flop johnson")
    tspc_flop(grid, "e1", "ck", "e4n", "e1", sizes, **reset)
    tspc_flop(grid, "e2", "ck", "e1", "e2", sizes, **reset)
    tspc_flop(grid, "e3", "ck", "e2", "e3", sizes, reset_high=True, notes=dict(p1="reset state 0 0 1 0 aligns d8"),
              **reset)
    tspc_flop(grid, "e4", "ck", "e3", "e4", sizes, **reset)
    grid.inverter("e", "e4", "e4n", 0.84, 1.68, note="twist of the johnson ring")

    grid.section("output buffers")
    for name, node in (("d2", "t1"), ("d4", "f1"), ("d8", "e1")):
        grid.inverter(f"{name}a", node, f"{name}n", 0.84, 1.68, note="same buffer on every output")
        grid.inverter(f"{name}b", f"{name}n", name, 3.0, 5.0, note="p/n 5/3 sets the high time near half")

    grid.section("wire loads")
    grid.capacitor("C1", "15f", "ck", note="ck spine over seven flops est")
    grid.capacitor("C2", "30f", "d2", note="route to mux est")
    grid.capacitor("C3", "30f", "d4", note="route to mux est")
    grid.capacitor("C4", "30f", "d8", note="route to mux est")
    for node in ("t1", "f1", "f2", "e1", "e2", "e3", "e4"):
        grid.capacitor(f"C{node}", "3f", node, note="local wire est")
    return grid.sheet


def refbuf():
    grid = Grid("refbuf", [("vdd", "inout"), ("vss", "inout"), ("ref_in", "in"), ("ref_clk", "out")])

    grid.section("pad load")
    grid.capacitor("C1", "300f", "ref_in", note="pad metal and bond est")
    grid.mos("nfet_01v8", "MNE", 20.0, 0.5, "ref_in", "vss", "vss", nf=4,
             note="grounded-gate clamp, esd-like drain junction")
    grid.mos("pfet_01v8", "MPE", 40.0, 0.5, "ref_in", "vdd", "vdd", nf=8,
             note="gate-at-vdd clamp, esd-like drain junction")

    grid.section("buffer")
    grid.mos("pfet_01v8", "MP1", 2.0, 0.15, "refn", "ref_in", "vdd", note="2x pull-up, switches near mid-rail")
    grid.mos("nfet_01v8", "MN1", 1.0, 0.15, "refn", "ref_in", "vss", note="light load on the pad")
    grid.mos("pfet_01v8", "MP2", 8.0, 0.15, "ref_clk", "refn", "vdd", note="fanout 4 into tdc, mux and logic")
    grid.mos("nfet_01v8", "MN2", 4.0, 0.15, "ref_clk", "refn", "vss")
    grid.capacitor("C3", "3f", "refn", note="local wire est")
    grid.capacitor("C4", "60f", "ref_clk", note="route to tdc, mux and logic est")
    return grid.sheet


def outbuf():
    grid = Grid("outbuf", [("vdd", "inout"), ("vss", "inout"), ("in", "in"), ("out", "out")])
    grid.mos("pfet_01v8", "MP1", 4.0, 0.15, "mid", "in", "vdd", note="p/n 2 sets the threshold for equal high time")
    grid.mos("nfet_01v8", "MN1", 2.0, 0.15, "mid", "in", "vss", note="strong n, out rise is the slow edge")
    grid.mos("pfet_01v8", "MP2", 16.0, 0.15, "out", "mid", "vdd", note="drives 2 clkinv_16 and 100 fF", nf=4)
    grid.mos("nfet_01v8", "MN2", 6.0, 0.15, "out", "mid", "vss", note="p/n near 2.7 for equal edges", nf=2)
    grid.capacitor("C1", "4f", "mid", note="local wire est")
    grid.capacitor("C2", "5f", "in", note="input wire est")
    return grid.sheet


def clkmux():
    grid = Grid("clkmux", [("vdd", "inout"), ("vss", "inout"), ("ref_clk", "in"), ("d2", "in"), ("d4", "in"),
                           ("d8", "in"), ("sel", "in"), ("div0", "in"), ("div1", "in"), ("rst_n", "in"),
                           ("init_n", "in"), ("clr_ref", "in"), ("out", "out"), ("alive", "out"),
                           ("ref_on", "out"), ("pll_on", "out")], columns=8)

    grid.section("mutex: reference pulse against clear")
    grid.nand("x1", ["ref_clk", "mx2"], "mx1", 0.84, 0.84, note="cross-coupled pair decides")
    grid.nand("x2", ["clr_ref", "mx1"], "mx2", 0.84, 0.84)
    grid.mos("pfet_01v8", "MPf1", 0.84, 0.15, "gr", "mx1", "mx2", note="filter passes only a settled grant")
    grid.mos("nfet_01v8", "MNf1", 0.42, 0.15, "gr", "mx1", "vss")
    grid.mos("pfet_01v8", "MPf2", 0.84, 0.15, "gc", "mx2", "mx1", note="filter passes only a settled grant")
    grid.mos("nfet_01v8", "MNf2", 0.42, 0.15, "gc", "mx2", "vss")
    grid.inverter("g1", "gr", "grn", 0.42, 0.84, note="filter node is weak, buffer it")
    grid.inverter("g2", "grn", "rg", 1.0, 2.0, note="granted reference, clock and data")
    grid.inverter("g3", "rg", "rgn", 0.42, 0.84, note="reference flop clock phase")
    grid.inverter("c1", "gc", "gcn", 0.42, 0.84)
    grid.nand("c2", ["gcn", "init_n"], "rclr", 0.42, 0.84, note="clear grant or power-up clears ref side")
    grid.inverter("c3", "init_n", "pclr", 0.42, 0.84, note="power-up clears pll side")

    grid.section("requests")
    grid.nand("q1", ["sel", "rst_n"], "selx", 0.42, 0.84, note="reset requests the reference")
    grid.nor("q2", ["r1", "ref_on"], "refx", 0.42, 0.84)
    grid.inverter("q3", "refx", "ref_any", 0.42, 0.84)
    grid.nor("q4", ["selx", "ref_any"], "reqp", 0.42, 0.84, note="pll only once ref side is clear")
    grid.inverter("q5", "selx", "sel_eff", 0.42, 0.84)
    grid.nor("q6", ["sel_eff", "pll_any"], "reqr", 0.42, 0.84, note="ref only once pll side is clear")

    grid.section("reference enable, clocked by the granted reference falling edge")
    static_flop(grid, "R1", "reqr", "r1", "rg", "rgn", "rclr")
    static_flop(grid, "R2", "r1", "ref_on", "rg", "rgn", "rclr")

    grid.section("pll side, clocked by the common falling edge of d8")
    grid.inverter("k1", "d8", "d8n", 3.0, 6.0, note="one wide stage, so the enables change early")
    static_flop(grid, "A1", "reqp", "p1", "d8", "d8n", "pclr", note="sync of the pll request")
    static_flop(grid, "B0", "div0", "b0", "d8", "d8n", "pclr", note="sync of the division select")
    static_flop(grid, "B1", "div1", "b1", "d8", "d8n", "pclr")
    grid.inverter("k2", "p1", "p1n", 0.42, 0.84)
    grid.inverter("k3", "b0", "b0n", 0.42, 0.84)
    grid.nor("k4", ["p1n", "b1", "b0"], "w2", 0.42, 1.26, note="pick /2")
    grid.nor("k5", ["p1n", "b1", "b0n"], "w4", 0.42, 1.26, note="pick /4")
    grid.inverter("k6", "b1", "b1n", 0.42, 0.84)
    grid.nor("k7", ["p1n", "b1n"], "w8", 0.42, 0.84, note="pick /8")
    fast = dict(slave=(1.0, 2.0), output=(2.0, 4.0))
    static_flop(grid, "E2", "w2", "e2", "d8", "d8n", "pclr", note="final enables, q must settle in d2 low time",
                **fast)
    static_flop(grid, "E4", "w4", "e4", "d8", "d8n", "pclr", **fast)
    static_flop(grid, "E8", "w8", "e8", "d8", "d8n", "pclr", **fast)
    static_flop(grid, "EA", "p1", "pll_on", "d8", "d8n", "pclr", note="equals e2 or e4 or e8, with no dip on a change",
                **fast)
    grid.nor("k10", ["p1", "pll_on"], "pllx", 0.42, 0.84)
    grid.inverter("k11", "pllx", "pll_any", 0.42, 0.84)

    grid.section("keep-alive: set by reset while the pll side is on, cleared once it drops")
    grid.nor("a1", ["rst_n", "pllx"], "aset", 0.42, 0.84)
    grid.nor("a2", ["pllx", "alive_n"], "alive", 0.42, 0.84, note="sr latch, set and clear never overlap")
    grid.nor("a3", ["aset", "alive"], "alive_n", 0.42, 0.84)

    grid.section("output gate")
    grid.text("clocks pass two inverters before the gate, so each enable changes near the middle of the low time")
    for name in ("d2", "d4", "d8"):
        grid.inverter(f"{name}a", name, f"{name}x", 0.84, 1.68, note="matched delay on every clock")
        grid.inverter(f"{name}b", f"{name}x", f"{name}y", 1.5, 3.0)
    grid.nand("o2", ["d2y", "e2"], "n2", 3.0, 2.0, note="clock input at the output side of the stack")
    grid.nand("o4", ["d4y", "e4"], "n4", 3.0, 2.0)
    grid.nand("o8", ["d8y", "e8"], "n8", 3.0, 2.0)
    grid.nand("or", ["rg", "ref_on"], "nr", 3.0, 2.0)
    grid.nand("o", ["n2", "n4", "n8", "nr"], "out", 3.0, 2.0, note="four-high stack, wide n")

    grid.section("wire loads")
    for net, value, reason in (("d2", "10f", "input route est"), ("d4", "10f", "input route est"),
                               ("d8", "20f", "input route and flop clocks est"), ("rg", "10f", "ref clock spine est"),
                               ("d8n", "15f", "pll flop clock spine est"), ("out", "5f", "to outbuf est"),
                               ("ref_clk", "5f", "input route est")):
        grid.capacitor(f"C{net}", value, net, note=reason)
    return grid.sheet


if __name__ == "__main__":
    write_all(block() for block in (refbuf, divider, postdiv, clkmux, outbuf))
