from block import Block
from sheet import write_all

GENERATOR = "xschem/gen/plane.py"
ROWS = 3
FLAG_DELAY = 2


class CatchBlock(Block):
    def nand4(self, inputs, y, n_width=1.68, p_width=0.84, note=None):
        for i, gate in enumerate(inputs):
            self.pmos(y, gate, "vdd", p_width, note=note if i == 0 else None)
        chain = [y] + [f"{y}_n{k}" for k in range(1, len(inputs))] + ["vss"]
        for k, gate in enumerate(inputs):
            self.nmos(chain[k], gate, chain[k + 1], n_width)

    # set-dominant hold, y_b = not (set or (y and keep))
    def aoi21(self, y, keep, set_, y_b, p_width=1.68, n_width=0.84, note=None):
        self.pmos(f"{y_b}_p", set_, "vdd", p_width, note=note)
        self.pmos(y_b, y, f"{y_b}_p", p_width)
        self.pmos(y_b, keep, f"{y_b}_p", p_width)
        self.nmos(y_b, set_, "vss", n_width)
        self.nmos(y_b, y, f"{y_b}_n", n_width)
        self.nmos(f"{y_b}_n", keep, "vss", n_width)


def catch():
    arbiters = range(3 * ROWS)
    inputs = " ".join([*(f"sf{k}" for k in arbiters), *(f"ff{k}" for k in arbiters), "fq0 fq1 fq2 en_f clr_catch"])
    outputs = " ".join([*(f"h{k}" for k in arbiters), "caught", "clr0 clr1 clr2"])
    block = CatchBlock("tdc_catch", "vdd vss", inputs, outputs, GENERATOR)

    block.inverter("en_f", "frozen", 3.36, 1.68, note="frozen while the fast ring is stopped, drives nine gates")
    block.inverter("clr_catch", "keep", 6.72, 5.04, note="catch latch hold and caught precharge, within the clear pulse")

    # row arm: the row's latches stay clear until its first rising fast edge after the release
    for i in range(ROWS):
        first = i == 0
        block.inverter(f"fq{i}", f"fq{i}_b", 1.68, 0.84, note="fast phase complement" if first else None)
        block.nor2("frozen", f"seen{i}_b", f"seen{i}", 1.68, 0.42,
                   note="fast phase seen low since the release" if first else None)
        block.nor2(f"fq{i}_b", f"seen{i}", f"seen{i}_b", 0.84, 0.42)
        block.nand2(f"fq{i}", f"seen{i}", f"rise{i}_b", 0.84, 1.68,
                    note="then seen high: the first real sample" if first else None)
        block.nand2("en_f", f"armed{i}", f"clr{i}", 3.36, 1.68,
                    note="clr stays high until the arm, drives three rows" if first else None)
        block.nand2(f"rise{i}_b", f"clr{i}", f"armed{i}", 1.68, 1.68)

    # freshness flags: set by the row's own edge once its latches have taken the new lap,
    # cleared one inverter after the row before starts its next lap
    for i in range(ROWS):
        first = i == 0
        previous = f"fq{i}"
        for k in range(FLAG_DELAY):
            node = f"fd{i}_{k}"
            block.inverter(previous, node, note="flag set delay, longer than the latch opening" if first and k == 0 else None)
            previous = node
        block.aoi21(f"flag{i}", f"fq{(i - 1) % ROWS}_b", previous, f"flag{i}_b", 3.36, 1.26,
                    note="set-dominant flag: set by the row's delayed edge" if first else None)
        block.inverter(f"flag{i}_b", f"flag{i}", 2.52, 2.52,
                       note="sharp fall: the row before decides again soon after" if first else None)

    # catch (i, m) = slow first (i-1, m), fast first (i-1, m+1), fast first (i, m+1), row i fresh
    for i in range(ROWS):
        for m in range(3):
            k = 3 * i + m
            before = 3 * ((i - 1) % ROWS)
            terms = [f"ff{3 * i + (m + 1) % 3}", f"flag{i}", f"sf{before + m}", f"ff{before + (m + 1) % 3}"]
            first = k == 0
            block.nand4(terms, f"set{k}_b", n_width=2.52,
                        note="catch gate: the catching row's decision comes last, so it sits at the top of the stack" if first else None)
            block.pmos(f"h{k}", f"set{k}_b", "vdd", 2.52, note="catch latch, wider on the set side only" if first else None)
            block.pmos(f"h{k}", f"h{k}_b", "vdd", 0.84)
            block.nmos(f"h{k}", f"set{k}_b", f"h{k}_n", 0.84)
            block.nmos(f"h{k}_n", f"h{k}_b", "vss", 0.84)
            block.nmos(f"h{k}", "clr_catch", "vss", 1.26,
                       note="direct clear, a stage ahead of keep, so h is low before either ring runs" if first else None)
            block.nand2(f"h{k}", "keep", f"h{k}_b", 0.84, 0.84)

    # caught: one wired level, precharged by the clear and kept high by a weak keeper. The latches
    # clear directly on clr_catch, a stage before keep, so the precharge meets no latch still set
    block.pmos("caught_b", "keep", "vdd", 3.36, note="precharge while clearing")
    block.pmos("caught_b", "caught", "vdd", 0.42, note="weak keeper while nothing is caught")
    for k in arbiters:
        block.nmos("caught_b", f"h{k}", "vss", 3.36, note="any catch latch pulls caught_b" if k == 0 else None)
    block.inverter("caught_b", "caught", 16.8, 3.36, note="skewed for a fast rise, drives both run gates")

    for k in arbiters:
        block.wire(f"sf{k}", "3f", "comparator output wire")
        block.wire(f"ff{k}", "3f", "comparator output wire")
        block.wire(f"set{k}_b", "0.5f", "catch gate to latch")
        block.wire(f"h{k}", "2f", "catch to read-out")
    for i in range(ROWS):
        block.wire(f"clr{i}", "3f", "row clear wire")
        block.wire(f"flag{i}", "3f", "flag wire to the row's catch gates")
        block.wire(f"fq{i}_b", "1f", "flag keep wire")
    block.wire("frozen", "2f", "freeze wire")
    block.wire("keep", "3f", "catch clear wire")
    block.wire("caught_b", "2f", "caught_b wire")
    block.wire("caught", "5f", "caught wire to the freeze")
    return block.finish()


if __name__ == "__main__":
    write_all([catch()])
