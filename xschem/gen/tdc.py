from block import Block
from sheet import write_all

GENERATOR = "xschem/gen/tdc.py"
ARM_LENGTH = 0.45


def gro():
    block = Block("gro", "vdd vss", "vbn en en_b boost t0 t1 t2 t3 t4 t5 t6 t7", "q0 q1 q2", GENERATOR)

    for k, (ring_in, ring_out) in enumerate((("c", "a"), ("a", "b"), ("b", "c"))):
        first = k == 0
        block.pmos(f"h{k}", "en_b", "vdd", 2,
                   note="enable switch, wide so the unstarved rise stays fast" if first else None)
        block.pmos(ring_out, ring_in, f"h{k}", 1.5,
                   note="pull-up at minimum L, the rise is not starved" if first else None)
        block.nmos(ring_out, ring_in, f"f{k}", 1.5,
                   note="starved pull-down, minimum L: at L 0.3 the load misses 90 ps" if first else None)
        block.nmos(f"f{k}", "en", "vt", 2, note="gate to the shared starved rail vt" if first else None)

    # rising-edge phases in firing order: q0 = a, q1 = c, q2 = b
    for k, node in enumerate("acb"):
        first = k == 0
        block.inverter(node, f"r{k}", 1.68, 0.42,
                       note="phase buffer, high threshold trims the duty below 2/3" if first else None)
        block.inverter(f"r{k}", f"q{k}", 3.36, 1.68,
                       note="second stage: sharp edges, the TSPC needs them" if first else None)
        block.pmos(f"kp{k}", "en", "vdd", 0.42,
                   note="keeper, on only while frozen: a node stopped at the threshold gives one clean edge" if first else None)
        block.pmos(f"r{k}", f"q{k}", f"kp{k}", 0.42)
        block.nmos(f"r{k}", f"q{k}", f"kn{k}", 0.42)
        block.nmos(f"kn{k}", "en_b", "vss", 0.42)

    for phase in ("q1", "q2"):
        block.pmos("vdd", phase, "vdd", 1.26, note=f"dummy of the lap counter clock load, {phase}")
        block.nmos("vss", phase, "vss", 1.84)

    block.nmos("vt", "vbn", "vss", 3, 1, note="base current, 3 units of the 1/1 mirror, about 30 uA")
    block.nmos("vt", "vbn", "s_boost", 1, 1, note="boost strap, one unit (10 uA) for the fast ring")
    block.nmos("s_boost", "boost", "vss", 1)

    bits = [(0.5, 16), (0.5, 8), (0.5, 4), (0.5, 2), (0.5, 1), (1, 1), (2, 1), (4, 1)]
    for i, (width, length) in enumerate(bits):
        block.nmos("vt", "vbn", f"s{i}", width, length,
                   note="trim lsb 0.31 uA, each bit twice the last by W/L" if i == 0 else None)
        block.nmos(f"s{i}", f"t{i}", "vss", 2 if i >= 6 else 1)

    # the mirror keeps sinking while the ring is frozen, so a follower from vdd takes its current
    block.nmos("vdd", "en_b", "vt", 1.36, 1.5,
               note="freeze dummy: W/L holds vt 30 mV under its running mean, the gate area kicks vt down on restart")

    for node in "abc":
        block.wire(node, "1f", "ring wire")
    block.wire("vt", "2f", "starved rail wire")
    block.wire("en", "3f", "enable wire")
    block.wire("en_b", "3f", "enable wire")
    for k in range(3):
        block.wire(f"q{k}", "4f", "phase wire to comparators")
    return block.finish()


def tspc_comparator():
    block = Block("tspc_cmp", "vdd vss", "clk d", "q qb", GENERATOR)

    block.inverter("clk", "clk_b", 0.84, 0.42, note="local clock complement")

    # master, transparent while clk is low
    block.nmos("d", "clk_b", "m", 0.84, note="input gate: the same path for rising and falling data")
    block.pmos("d", "clk", "m", 1.26)
    block.inverter("m", "mb", 0.84, 0.42, note="master loop regenerates a near-coincident sample")
    block.clocked_inverter("mb", "m", "clk", "clk_b")

    # slave, transparent while clk is high
    block.nmos("mb", "clk", "s", 0.84, note="slave gate")
    block.pmos("mb", "clk_b", "s", 1.26)
    block.inverter("s", "q", 1.68, 0.84, note="output drives the front end's gates")
    block.clocked_inverter("q", "s", "clk_b", "clk")
    block.inverter("q", "qb", 1.68, 0.84)

    block.wire("m", "0.5f", "local wire")
    block.wire("s", "0.5f", "local wire")
    block.wire("q", "2f", "wire to the front end")
    block.wire("qb", "2f", "wire to the front end")
    return block.finish()


def lap_counter():
    block = Block("lap_counter", "vdd vss", "clk", " ".join(f"c{i}" for i in range(12)), GENERATOR)

    clock = "clk"
    for i in range(3):
        block.tspc(f"qb{i}", clock, f"qb{i}", f"t{i}", note=f"bit {i}: TSPC toggle, fast enough for the ring")
        block.inverter(f"qb{i}", f"c{i}", note="output buffer off the dynamic node")
        clock = f"qb{i}"

    clock_b = "c2"
    for i in range(3, 12):
        master, master_b, master_feedback, slave, slave_feedback = (
            f"m{i}", f"mb{i}", f"fm{i}", f"s{i}", f"fs{i}")
        block.nmos(master, clock_b, slave_feedback, 0.42, note=f"bit {i}: static toggle, holds when hot")
        block.pmos(master, clock, slave_feedback, 0.42)
        block.inverter(master, master_b)
        block.inverter(master_b, master_feedback, 0.42, 0.42)
        block.nmos(master, clock, master_feedback, 0.42, note="clocked feedback, no ratio fight")
        block.pmos(master, clock_b, master_feedback, 0.42)
        block.nmos(slave, clock, master_b, 0.42)
        block.pmos(slave, clock_b, master_b, 0.42)
        block.inverter(slave, f"c{i}")
        block.inverter(f"c{i}", slave_feedback, 0.84, 0.42)
        block.nmos(slave, clock_b, slave_feedback, 0.42)
        block.pmos(slave, clock, slave_feedback, 0.42)
        clock, clock_b = slave_feedback, f"c{i}"

    for i in range(12):
        block.wire(f"c{i}", "3f", "output wire")
    return block.finish()


def frontend():
    planes = [f"q{i}{m}" for i in range(3) for m in range(3)]
    planes_b = [f"qb{i}{m}" for i in range(3) for m in range(3)]
    block = Block("tdc_frontend", "vdd vss",
                  " ".join(["tdc_en trim ref_clk fb_clk"] + planes + planes_b + ["sq0 sq1 sq2 fq0 fq1 fq2"]),
                  "en_s en_s_b en_f en_f_b sign done " + " ".join(f"h{k}" for k in range(9))
                  + " ps0 ps1 ps2 pf0 pf1 pf2", GENERATOR)

    # edge capture
    for name, clock in (("a", "ref_clk"), ("b", "fb_clk")):
        block.inverter(clock, f"{name}_d1", 0.84, 0.42, 0.6, note=f"{clock} edge pulse, three long-L inverters wide")
        block.inverter(f"{name}_d1", f"{name}_d2", 0.84, 0.42, 0.6)
        block.inverter(f"{name}_d2", f"{name}_d3", 0.84, 0.42, 0.6)
        block.nand2(clock, f"{name}_d3", f"{name}_pls_b")
        block.nand2(f"{name}_pls_b", f"{name}_b", name, note=f"set latch {name}, cleared by rst_b")
        block.nand2(name, "rst_b", f"{name}_b")

    block.tspc("a", "b", "sign_b", "sg", note="sign: ref_clk first when a is set at fb_clk's capture")
    block.inverter("sign_b", "sign")

    block.tspc("trim", "ref_clk", "w_b", "tw", note="trim window, opened and closed on ref_clk")
    block.inverter("w_b", "w")
    block.inverter("trim", "trim_b")

    # en_s_i = not (((a or b) and stop_b) or w)
    block.pmos("es_x", "w", "vdd", 3.36,
               note="slow enable: earlier edge until stop, or the window; wide for a fast stop")
    block.pmos("en_s_i", "stop_b", "es_x", 3.36)
    block.pmos("es_y", "a", "es_x", 3.36)
    block.pmos("en_s_i", "b", "es_y", 3.36)
    block.nmos("en_s_i", "w", "vss", 1.68)
    block.nmos("en_s_i", "stop_b", "es_z", 1.68)
    block.nmos("es_z", "a", "vss", 1.68)
    block.nmos("es_z", "b", "vss", 1.68)

    # en_f_i = not ((a and b and stop_b) or w)
    block.pmos("ef_x", "w", "vdd", 3.36, note="fast enable: later edge until stop, or the window")
    block.pmos("en_f_i", "a", "ef_x", 3.36)
    block.pmos("en_f_i", "b", "ef_x", 3.36)
    block.pmos("en_f_i", "stop_b", "ef_x", 3.36)
    block.nmos("en_f_i", "w", "vss", 0.84)
    block.nmos("en_f_i", "a", "ef_y", 2.52, note="three in series, as wide as the slow enable's two")
    block.nmos("ef_y", "b", "ef_z", 2.52)
    block.nmos("ef_z", "stop_b", "vss", 2.52)

    # enable drivers: en and en_b each two stages from en_x_i, so headers and footers switch together
    # and a frozen ring keeps its state; the pass gate stands in for an inverter's delay
    for ring in "sf":
        block.nmos(f"en_{ring}_p", "vdd", f"en_{ring}_i", 1.68,
                   note="always-on pass gate, matched to the inverter of the en_b path" if ring == "s" else None)
        block.pmos(f"en_{ring}_p", "vss", f"en_{ring}_i", 3.36)
        block.inverter(f"en_{ring}_p", f"en_{ring}", 3.36, 1.68)
        block.inverter(f"en_{ring}_i", f"en_{ring}_n", 3.36, 1.68)
        block.inverter(f"en_{ring}_n", f"en_{ring}_b", 5.04, 2.52,
                       note="wider: en_b also drives the freeze dummy's gate" if ring == "s" else None)

    # leading one of each row
    for i in range(3):
        for m in range(3):
            block.nor2(f"qb{i}{m}", f"q{i}{(m + 1) % 3}", f"lead{i}{m}", 1.68, 0.84,
                       note="leading one of each row: q(i,m) and not q(i,m+1)" if i == m == 0 else None)

    # catch latches, one a row and column, cleared at the start of each conversion
    for i in range(3):
        before = (i + 2) % 3
        for m in range(3):
            k = 3 * i + m
            first = k == 0
            block.nand3(f"lead{i}{m}", f"lead{before}{m}", "arm", f"set_b{k}", 0.84, 1.26,
                        note="catch: this fast edge and the one before share slow window m" if first else None)
            block.nand2(f"set_b{k}", f"h_b{k}", f"h{k}", 1.68, 1.68,
                        note="held until the next conversion, read by the logic" if first else None)
            block.nand2(f"h{k}", "clr_b", f"h_b{k}", 1.68, 1.68)
    block.nand2("en_s", "dl2", "clr_b", note="clear as the slow ring starts, until armed")

    # stop on the first catch
    for g in range(3):
        block.nand3(f"set_b{3 * g}", f"set_b{3 * g + 1}", f"set_b{3 * g + 2}", f"t{g}", 1.68, 1.26,
                    note="any catch in a group of three, taken before its latch to stop sooner" if g == 0 else None)

    # stop_set_b = not (trim_b and (t0 or t1 or t2)), no stop while trimming
    block.pmos("stop_set_b", "trim_b", "vdd", 1.68, note="any catch stops, unless trimming")
    block.pmos("ss_p1", "t0", "vdd", 3.36)
    block.pmos("ss_p2", "t1", "ss_p1", 3.36)
    block.pmos("stop_set_b", "t2", "ss_p2", 3.36)
    block.nmos("stop_set_b", "trim_b", "ss_n", 2.52)
    for g in range(3):
        block.nmos("ss_n", f"t{g}", "vss", 1.68)

    block.nand2("stop_set_b", "stop_b", "stop", 1.68, 1.68,
                note="stop latch, released when arm falls after the freeze")
    block.nand2("stop", "arm", "stop_b", 3.36, 3.36)

    # arm: en_s delayed, and dl2 its complement. The frozen plane never shows a catch, since the
    # freeze comes six or seven fast edges after one and the next is twelve away, so the latches need
    # only a short clear at the start
    chain = "en_s"
    for k in range(3):
        block.inverter(chain, f"dl{k}", 0.84, 0.42, ARM_LENGTH,
                       note="arm delay, long enough to clear the latches" if k == 0 else None)
        chain = f"dl{k}"
    block.inverter("dl2", "arm", 0.84, 0.42)

    block.nand3("stop_b", "trim_b", "tdc_en", "rst", note="edge latch reset, held while stop_b is low")
    block.inverter("rst", "rst_b")

    block.nand2("trim", "w_b", "win_b", note="done: set by stop or a closed window, cleared by en_s")
    block.nand3("stop_b", "win_b", "done_b", "done")
    block.nand2("done", "en_s_b", "done_b")

    # frozen ring phases for the logic
    for ring in "sf":
        for k in range(3):
            block.inverter(f"{ring}q{k}", f"{ring}r{k}", 0.84, 0.42,
                           note="phase read-out, one small load on every ring phase" if ring == "s" and k == 0 else None)
            block.inverter(f"{ring}r{k}", f"p{ring}{k}", 0.84, 0.42)

    for net in ("en_s", "en_s_b", "en_f", "en_f_b"):
        block.wire(net, "8f", "enable wire to the ring")
    block.wire("stop_b", "3f", "stop wire")
    block.wire("rst_b", "3f", "latch reset wire")
    block.wire("a", "2f", "latch wire")
    block.wire("b", "2f", "latch wire")
    block.wire("done", "5f", "done wire")
    block.wire("sign", "3f", "output wire")
    for k in range(9):
        block.wire(f"h{k}", "3f", "output wire")
    for name in ("ps0", "ps1", "ps2", "pf0", "pf1", "pf2"):
        block.wire(name, "3f", "output wire")
    return block.finish()


def blocks():
    yield gro()
    yield tspc_comparator()
    yield lap_counter()
    yield frontend()


if __name__ == "__main__":
    write_all(blocks())
