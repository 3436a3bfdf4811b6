from block import Block, size
from sheet import write_all

GENERATOR = "xschem/gen/gro.py"
COLUMNS = 12


class Ring(Block):
    # one instance of COUNT unit devices in parallel
    def units(self, kind, drain, gate, source, width, length, count, note=None):
        body = "vss" if kind.startswith("nfet") else "vdd"
        x = 300 * (self.devices % COLUMNS)
        y = 200 * (self.devices // COLUMNS)
        self.devices += 1
        self.sheet.mos(kind, f"M{self.devices}", x, y, drain, gate, source, body, W=size(width), L=size(length),
                       mult=count, note=note)


# a band leg is (units, band bits that must all be set), a cut is the base units that a set band bit
# switches off, and the local diode sets the current of one unit
SLOW = {
    "name": "gro_slow",
    "bits": 6,
    "buffer": ((2.4, 0.84), (8, 3.5), (30, 9)),
    "unit": 17,
    "base": 687,
    "cuts": (0, 0),
    "starve": 90,
    "bands": ((30, (0,)), (70, (1,))),
    "switches": (6, 13),
    "diode": 288,
    "note": "high first threshold: the phase rises early and falls late",
}

FAST = {
    "name": "gro_fast",
    "bits": 8,
    "buffer": ((1.6, 1.2), (8, 3.5), (30, 9)),
    "unit": 1,
    "base": 1220,
    "cuts": (80, 160),
    "starve": 110,
    "bands": ((30, (0,)), (70, (1,)), (30, (0, 1))),
    "switches": (6, 13, 12),
    "diode": 477,
    "note": "low first threshold: the phase rises late and falls early",
}

RING = (4, 3, 2, 3)
LEG = (1, 1)
P_UNIT = (0.42, 2)
N_MIRROR = (1, 0.25)
N_DIODE = 25
REPLICA = 10
REPLICA_P = (32, 2)
REPLICA_KIND = "pfet_01v8_lvt"
FOLLOWER = (2, 0.5)
SWITCH_UNIT = 0.84
FOOT_DUMMY = 1.5
HEADER_DUMMY = 2


def switch_chain(block, top, bottom, bits, width, prefix, note=None):
    """Series switches from TOP to BOTTOM, one per band bit, on only while every bit is set."""
    nodes = [top, *(f"{prefix}_{k}" for k in range(len(bits) - 1)), bottom]
    for k, bit in enumerate(bits):
        block.nmos(nodes[k], f"b{bit}", nodes[k + 1], width, note=note if k == 0 else None)


def gro(spec):
    bits = " ".join(f"t{i}" for i in range(spec["bits"]))
    block = Ring(spec["name"], "vdd vss", f"vbn en en_b b0 b1 {bits}", "q0 q1 q2", GENERATOR)

    # ring, stage k drives node k from node k - 1
    nodes = "abc"
    for k in range(3):
        first = k == 0
        node, previous = nodes[k], nodes[k - 1]
        block.pmos(f"h{k}", "en_b", "vdd", RING[0],
                   note="enable, wide so the unstarved rise stays fast" if first else None)
        block.pmos(node, previous, f"h{k}", RING[1], note="unstarved pull-up" if first else None)
        block.nmos(node, previous, f"f{k}", RING[2], note="pull-down" if first else None)
        block.nmos(f"f{k}", "en", "vt", RING[3], note="enable foot to the starved rail" if first else None)
        block.nmos(f"f{k}", "en_b", f"f{k}", FOOT_DUMMY,
                   note="half-size dummy, cancels the foot's charge at the enable edges" if first else None)
        block.pmos(f"h{k}", "en", f"h{k}", HEADER_DUMMY, note="half-size dummy of the header" if first else None)

    # tapered phase buffers, three inversions, so a phase rises as its node falls
    for k, node in enumerate("bac"):
        first = k == 0
        stages = spec["buffer"]
        wire_in = node
        for stage, (p_width, n_width) in enumerate(stages):
            out = f"q{k}" if stage == len(stages) - 1 else f"d{k}{stage}"
            note = None
            if first and stage == 0:
                note = spec["note"]
            elif first and stage == len(stages) - 1:
                note = "60 ps edges into 40 fF at ss_hot"
            block.inverter(wire_in, out, p_width, n_width, note=note)
            wire_in = out

    # own mirror leg from vbn into a local pfet diode
    block.units("nfet_01v8", "pd", "vbn", "vss", *LEG, 1, note="own leg from vbn, the bias diode's unit")
    block.units("pfet_01v8", "pd", "pd", "vdd", P_UNIT[0], P_UNIT[1], spec["diode"],
                note=f"local diode, {spec['diode']} units, sets the current of one unit")

    # base and trim units sum into the starving mirror diode
    p_width, p_length = P_UNIT
    cut_total = sum(spec["cuts"])
    block.units("pfet_01v8", "ng", "pd", "vdd", p_width, p_length, spec["base"] - cut_total,
                note="base current, always on")
    for i, count in enumerate(spec["cuts"]):
        if count:
            block.inverter(f"b{i}", f"b{i}_b", note="band bit inverted for its cut" if i == 0 else None)
            block.units("pfet_01v8", f"sc{i}", "pd", "vdd", p_width, p_length, count,
                        note="base units that a band bit turns off, so higher bands take larger steps"
                        if i == 0 else None)
            block.nmos("ng", f"b{i}_b", f"sc{i}", 0.42)
    for i in range(spec["bits"]):
        block.units("pfet_01v8", f"st{i}", "pd", "vdd", p_width, p_length, spec["unit"] << i,
                    note="trim bit, the unit device repeated" if i == 0 else None)
        block.nmos("ng", f"t{i}", f"st{i}", 0.42, note="bit switch" if i == 0 else None)

    # starving mirror, and the range band as parallel legs of it, so a band scales every trim step alike
    n_width, n_length = N_MIRROR
    block.units("nfet_01v8", "ng", "ng", "vss", n_width, n_length, N_DIODE, note="starving mirror diode")
    block.units("nfet_01v8", "vt", "ng", "vss", n_width, n_length, spec["starve"],
                note="starving mirror, wide and short for a low rail at full code")
    for i, (count, bits) in enumerate(spec["bands"]):
        block.units("nfet_01v8", f"sb{i}", "ng", "vss", n_width, n_length, count,
                    note="range band leg" if i == 0 else None)
        note = "band switch, wide to keep the rail low" if i == 0 else None
        if len(bits) > 1:
            note = "series switches of the leg for both band bits, each twice as wide"
        switch_chain(block, "vt", f"sb{i}", bits, spec["switches"][i], f"sw{i}", note)

    # freeze hold. A tenth of the mirror, its drain held at vt by a matched pair on one gate, takes the current
    # that the mirror takes at the rail's level, triode or not. The pair's gate, sampled while the ring runs,
    # drives nine copies of its diode that give the other nine tenths while frozen
    block.units("nfet_01v8", "x", "ng", "vss", n_width, n_length, spec["starve"] // REPLICA,
                note="replica leg, a tenth")
    for i, (count, bits) in enumerate(spec["bands"]):
        units = count // REPLICA
        block.units("nfet_01v8", f"rb{i}", "ng", "vss", n_width, n_length, units)
        switch_chain(block, "x", f"rb{i}", bits, round(spec["switches"][i] * units / count, 2), f"rw{i}")
    block.units(REPLICA_KIND, "rn", "rn", "vdd", *REPLICA_P, 1, note="replica mirror, lvt for headroom")
    block.units("nfet_01v8", "rn", "g", "ys", *FOLLOWER, 1, note="holds the replica drain at vt")
    block.units("nfet_01v8", "ys", "vdd", "x", SWITCH_UNIT, 0.15, 1)
    block.units(REPLICA_KIND, "g", "rn", "vdd", *REPLICA_P, 1)
    block.units("nfet_01v8", "g", "g", "rs", *FOLLOWER, 1)
    block.units("nfet_01v8", "rs", "vdd", "vt", SWITCH_UNIT, 0.15, 1, note="copy of a hold switch unit")
    # the replica loop also rests with no current at all, as a DC solve at ss_hot found it, so a
    # skewed inverter pulls the replica diode down until the pair's gate is up
    block.pmos("su", "g", "vdd", 0.42, 2, note="start-up sense, weak pull-up for a low threshold")
    block.nmos("su", "g", "vss", 1)
    block.units("nfet_01v8", "rn", "su", "vss", 0.42, 1, 1, note="start-up pull on the replica diode")
    block.nmos("h", "en", "g", 2, note="sample while running, wide to track within a few ns")
    block.pmos("h", "en_b", "g", 2)
    block.nmos("vss", "h", "vss", 24, 8, note="hold capacitor, about 1.5 pF against the follower's source step")
    block.units("nfet_01v8", "vdd", "h", "d", *FOLLOWER, REPLICA - 1, note="freeze follower, nine units")
    block.units("nfet_01v8", "d", "en_b", "vt", SWITCH_UNIT, 0.15, REPLICA - 1,
                note="hold switch: the follower drives vt only while frozen")

    for node in nodes:
        block.wire(node, "1f", "ring wire")
    block.wire("vt", "3f", "starved rail wire")
    block.wire("ng", "2f", "mirror wire")
    block.wire("h", "2f", "hold wire")
    block.wire("en", "3f", "enable wire")
    block.wire("en_b", "3f", "enable wire")
    return block.finish()


def blocks():
    yield gro(SLOW)
    yield gro(FAST)


if __name__ == "__main__":
    write_all(blocks())
