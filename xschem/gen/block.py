from sheet import Sheet

COLUMNS = 12


# W=2 rather than 2.0, so the netlists keep their text
def size(value):
    return f"{value:g}"


class Block:
    def __init__(self, name, inouts, inputs, outputs, generator):
        self.sheet = Sheet(name, generator)
        for names, direction in ((inouts, "inout"), (inputs, "in"), (outputs, "out")):
            for port in names.split():
                self.sheet.port(port, direction)
        self.devices = 0
        self.wires = []

    def mos(self, kind, body, drain, gate, source, width, length, note):
        x = 300 * (self.devices % COLUMNS)
        y = 200 * (self.devices // COLUMNS)
        self.devices += 1
        self.sheet.mos(kind, f"M{self.devices}", x, y, drain, gate, source, body, W=size(width), L=size(length),
                       note=note)

    def nmos(self, drain, gate, source, width, length=0.15, note=None):
        self.mos("nfet_01v8", "vss", drain, gate, source, width, length, note)

    def pmos(self, drain, gate, source, width, length=0.15, note=None):
        self.mos("pfet_01v8", "vdd", drain, gate, source, width, length, note)

    def wire(self, net, value, note):
        self.wires.append((net, value, note))

    # wire loads go below the devices, after them in the netlist
    def finish(self):
        top = 200 * ((self.devices - 1) // COLUMNS + 3)
        for i, (net, value, note) in enumerate(self.wires):
            self.sheet.capacitor(f"C{i + 1}", 300 * (i % 8), top + 200 * (i // 8), net, value, note=note)
        return self.sheet

    # gates
    def inverter(self, a, y, p_width=0.84, n_width=0.42, length=0.15, note=None):
        self.pmos(y, a, "vdd", p_width, length, note=note)
        self.nmos(y, a, "vss", n_width, length)

    # drives y with not a while enable is high
    def clocked_inverter(self, a, y, enable, enable_b, width=0.42):
        self.pmos(f"{y}_{a}_p", a, "vdd", width)
        self.pmos(y, enable_b, f"{y}_{a}_p", width)
        self.nmos(y, enable, f"{y}_{a}_n", width)
        self.nmos(f"{y}_{a}_n", a, "vss", width)

    def nand2(self, a, b, y, p_width=0.84, n_width=0.84, note=None):
        self.pmos(y, a, "vdd", p_width, note=note)
        self.pmos(y, b, "vdd", p_width)
        self.nmos(y, a, f"{y}_n", n_width)
        self.nmos(f"{y}_n", b, "vss", n_width)

    def nand3(self, a, b, c, y, p_width=0.84, n_width=1.26, note=None):
        for i, gate in enumerate((a, b, c)):
            self.pmos(y, gate, "vdd", p_width, note=note if i == 0 else None)
        self.nmos(y, a, f"{y}_n1", n_width)
        self.nmos(f"{y}_n1", b, f"{y}_n2", n_width)
        self.nmos(f"{y}_n2", c, "vss", n_width)

    def nor2(self, a, b, y, p_width=1.68, n_width=0.42, note=None):
        self.pmos(f"{y}_p", a, "vdd", p_width, note=note)
        self.pmos(y, b, f"{y}_p", p_width)
        self.nmos(y, a, "vss", n_width)
        self.nmos(y, b, "vss", n_width)

    # mirror gate, y = not majority(a, b, c)
    def inverted_majority(self, a, b, c, y, p_width=1.26, n_width=0.84, note=None):
        self.pmos(f"{y}_x", a, "vdd", p_width, note=note)
        self.pmos(f"{y}_x", b, "vdd", p_width)
        self.pmos(y, c, f"{y}_x", p_width)
        self.pmos(f"{y}_z", a, "vdd", p_width)
        self.pmos(y, b, f"{y}_z", p_width)
        self.nmos(y, a, f"{y}_u", n_width)
        self.nmos(y, b, f"{y}_u", n_width)
        self.nmos(f"{y}_u", c, "vss", n_width)
        self.nmos(y, a, f"{y}_w", n_width)
        self.nmos(f"{y}_w", b, "vss", n_width)

    # rising-edge TSPC, qb = not d after the clock edge
    def tspc(self, d, clock, qb, prefix, note=None):
        x, y, a, b, c = (f"{prefix}_{node}" for node in "xyabc")
        self.pmos(a, d, "vdd", 0.84, note=note)
        self.pmos(x, clock, a, 0.84)
        self.nmos(x, d, "vss", 0.42)
        self.pmos(y, clock, "vdd", 0.42)
        self.nmos(y, x, b, 1)
        self.nmos(b, clock, "vss", 1)
        self.pmos(qb, y, "vdd", 0.84)
        self.nmos(qb, clock, c, 0.42)
        self.nmos(c, y, "vss", 0.42)
