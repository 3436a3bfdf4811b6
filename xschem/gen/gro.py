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


SLOW = {
    "name": "gro_slow",
    "bits": 6,
    "buffer": ((2.4, 0.84), (8, 3.5), (30, 9)),
    "unit": 17,
    "base": 687,
    "note": "high first threshold: the phase rises early and falls late",
}

FAST = {
    "name": "gro_fast",
    "bits": 8,
    "buffer": ((1.6, 1.2), (8, 3.5), (30, 9)),
    "unit": 1,
    "base": 740,
    "note": "low first threshold: the phase rises late and falls early",
}

RING = (4, 3, 2, 3)
LEG = (1, 1)
P_UNIT = (0.42, 2)
N_MIRROR = (1, 0.25)
N_DIODE = 25
N_STARVE = 90
BANDS = (30, 70)
SWITCH = (6, 13)
DIODE_UNITS = 288
REPLICA = 10
REPLICA_P = (32, 2)
REPLICA_KIND = "pfet_01v8_lvt"
FOLLOWER = (2, 0.5)
SWITCH_UNIT = 0.84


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
    block.units("pfet_01v8", "pd", "pd", "vdd", P_UNIT[0], P_UNIT[1], DIODE_UNITS,
                note="local diode, 288 units: one unit carries about 33 nA")

    # base and trim units sum into the starving mirror diode
    p_width, p_length = P_UNIT
    block.units("pfet_01v8", "ng", "pd", "vdd", p_width, p_length, spec["base"], note="base current, always on")
    for i in range(spec["bits"]):
        block.units("pfet_01v8", f"st{i}", "pd", "vdd", p_width, p_length, spec["unit"] << i,
                    note="trim bit, the unit device repeated" if i == 0 else None)
        block.nmos("ng", f"t{i}", f"st{i}", 0.42, note="bit switch" if i == 0 else None)

    # starving mirror, and the range band as parallel legs of it, so a band scales every trim step alike
    n_width, n_length = N_MIRROR
    block.units("nfet_01v8", "ng", "ng", "vss", n_width, n_length, N_DIODE, note="starving mirror diode")
    block.units("nfet_01v8", "vt", "ng", "vss", n_width, n_length, N_STARVE,
                note="starving mirror, wide and short for a low rail at full code")
    for i, count in enumerate(BANDS):
        block.units("nfet_01v8", f"sb{i}", "ng", "vss", n_width, n_length, count,
                    note="range band leg" if i == 0 else None)
        block.nmos("vt", f"b{i}", f"sb{i}", SWITCH[i],
                   note="band switch, wide to keep the rail low" if i == 0 else None)

    # freeze hold. A tenth of the mirror, its drain held at vt by a matched pair on one gate, takes the current
    # that the mirror takes at the rail's level, triode or not. The pair's gate, sampled while the ring runs,
    # drives nine copies of its diode that give the other nine tenths while frozen
    for i, count in enumerate((N_STARVE, *BANDS)):
        units = count // REPLICA
        if i == 0:
            block.units("nfet_01v8", "x", "ng", "vss", n_width, n_length, units, note="replica leg, a tenth")
        else:
            block.units("nfet_01v8", f"rb{i - 1}", "ng", "vss", n_width, n_length, units)
            block.nmos("x", f"b{i - 1}", f"rb{i - 1}", round(SWITCH[i - 1] * units / count, 2))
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
