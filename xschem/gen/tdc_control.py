from block import Block
from sheet import write_all

GENERATOR = "xschem/gen/tdc_control.py"
PULSE_LENGTH = 0.3
ARM_LENGTH = 0.2
RUN_ARM_LENGTH = 0.3
LATCH_DELAY_LENGTH = 0.3
DONE_LENGTH = 0.15
TSPC_BITS = 5


class FrontEnd(Block):
    def delay_chain(self, start, names, length, note):
        node = start
        for k, name in enumerate(names):
            self.inverter(node, name, 0.42, 0.42, length, note=note if k == 0 else None)
            node = name
        return node

    def pass_gate(self, a, y, note=None):
        self.nmos(y, "vdd", a, 6.72, note=note)
        self.pmos(y, "vss", a, 6.72)

    # go = not ((caught and run_armed) or idle). caught falls within the clear pulse and run_armed rises
    # only after both rings have started, so every start goes through the run_armed pull-up, whatever
    # the interval, and the caught pull-up only holds go
    def run_gate(self, idle, go, note=None):
        self.nmos(go, "caught", f"{go}_n", 13.44, note=note)
        self.nmos(f"{go}_n", "run_armed", "vss", 13.44)
        self.nmos(go, idle, "vss", 5.04)
        self.pmos(f"{go}_p", idle, "vdd", 10.08)
        self.pmos(go, "run_armed", f"{go}_p", 10.08)
        self.pmos(go, "caught", f"{go}_p", 1.68)

    # y = not ((a and b) or (c and d))
    def aoi22(self, a, b, c, d, y, note=None):
        self.nmos(y, a, f"{y}_n1", 0.84, note=note)
        self.nmos(f"{y}_n1", b, "vss", 0.84)
        self.nmos(y, c, f"{y}_n2", 0.84)
        self.nmos(f"{y}_n2", d, "vss", 0.84)
        self.pmos(f"{y}_p", a, "vdd", 1.68)
        self.pmos(f"{y}_p", b, "vdd", 1.68)
        self.pmos(y, c, f"{y}_p", 1.68)
        self.pmos(y, d, f"{y}_p", 1.68)


def tdc_control():
    block = FrontEnd("tdc_control", "vdd vss", "tdc_en trim ref_clk fb_clk caught",
                     "en_s en_s_b en_f en_f_b clr_catch sign done phase_clk", GENERATOR)

    # edge capture
    for name, clock in (("a", "ref_clk"), ("b", "fb_clk")):
        block.delay_chain(clock, [f"{name}_d1", f"{name}_d2", f"{name}_d3"], PULSE_LENGTH,
                          f"{clock} edge pulse, three long-L inverters wide")
        block.nand3(clock, f"{name}_d3", "rst_b", f"{name}_pls_b", 1.68, 2.52,
                    note="no set while held in reset, so trim mode and a stop ignore the clocks" if name == "a" else None)
        block.nand2(f"{name}_pls_b", f"{name}_b", name, 1.68, 1.68, note=f"set latch {name}, cleared by rst_b")
        block.nand2(name, "rst_b", f"{name}_b", 1.68, 1.68)
    block.nor2("ref_clk", "a_d3", "fall", 1.68, 0.84, note="ref_clk falling pulse for the time-out")

    # sign: set by a alone, reset by b alone, held once both are set or cleared
    block.nand2("a", "b_b", "sign_set_b", note="sign latch, ref_clk first")
    block.nand2("b", "a_b", "sign_reset_b")
    block.nand2("sign_set_b", "sign_b", "sign")
    block.nand2("sign_reset_b", "sign", "sign_b")

    block.tspc("trim", "ref_clk", "w_b", "tw", note="trim window, opened and closed on ref_clk")
    block.inverter("w_b", "w", 2.52, 1.26)
    block.inverter("trim", "trim_b")

    # catch clear: either edge pulse itself, a stage ahead of the edge latches. The later edge clears
    # again, harmlessly, since no catch can come before the fast ring starts
    block.nand2("a_pls_b", "b_pls_b", "clr_catch", 5.04, 5.04, note="drives nine latches and their hold")

    # stop latch arm from the earlier edge, run gate arm once both rings have started
    block.nand2("a_b", "b_b", "start", note="start: either edge latch set")
    block.delay_chain("start", ["k1", "k2", "k3"], ARM_LENGTH, "stop arm, after caught has fallen")
    block.inverter("k3", "armed", 3.36, 1.68)
    block.nor2("a_b", "b_b", "both", 1.68, 0.84, note="both edges in")
    block.delay_chain("both", ["r1", "r2", "r3"], RUN_ARM_LENGTH, "run arm, after the fast ring's enable is up")
    block.inverter("r3", "run_armed", 5.04, 2.52)

    # stop latch: a catch once armed, or ref_clk's fall while a conversion runs
    block.aoi22("caught", "armed", "fall", "start", "stop_set_b", note="stop on a catch or the time-out")
    block.nand2("stop_set_b", "stop_b", "stop", note="stop latch, released when armed falls")
    block.nand2("stop", "armed", "stop_b", 1.68, 1.68)
    block.nand3("stop_b", "trim_b", "tdc_en", "rst", note="edge latch reset, held while stop_b is low")
    block.inverter("rst", "rst_b")

    # idle_s = not (((a or b) and stop_b) or w)
    block.pmos("is_x", "w", "vdd", 3.36, note="slow idle: no edge yet, stopped, and no window")
    block.pmos("idle_s", "stop_b", "is_x", 3.36)
    block.pmos("is_y", "a", "is_x", 3.36)
    block.pmos("idle_s", "b", "is_y", 3.36)
    block.pmos("idle_s", "rst_b", "is_x", 3.36, note="with the edge latches held, the window alone sets both idles, each through two devices")
    block.nmos("idle_s", "w", "vss", 1.68)
    block.nmos("idle_s", "stop_b", "is_z", 1.68)
    block.nmos("is_z", "a", "vss", 1.68)
    block.nmos("is_z", "b", "vss", 1.68)

    # idle_f = not ((a and b and stop_b) or w)
    block.pmos("if_x", "w", "vdd", 3.36, note="fast idle: not both edges, stopped, and no window")
    block.pmos("idle_f", "a", "if_x", 3.36)
    block.pmos("idle_f", "b", "if_x", 3.36)
    block.pmos("idle_f", "stop_b", "if_x", 3.36)
    block.pmos("idle_f", "rst_b", "if_x", 3.36)
    block.nmos("idle_f", "w", "vss", 1.68)
    block.nmos("idle_f", "a", "if_y", 2.52)
    block.nmos("if_y", "b", "if_z", 2.52)
    block.nmos("if_z", "stop_b", "vss", 2.52)

    # freeze: caught pulls go low at once, ahead of the stop latch; en follows go through a pass gate
    # and en_b through an inverter, so the footers and headers of a ring switch together
    for ring in "sf":
        first = ring == "s"
        block.run_gate(f"idle_{ring}", f"go_{ring}", note="run gate: caught acts here, one stage from the enables" if first else None)
        block.pass_gate(f"go_{ring}", f"en_{ring}",
                        note="always-on pass gate, matched to the inverter of the en_b path" if first else None)
        block.inverter(f"go_{ring}", f"en_{ring}_b", 13.44, 3.36,
                       note="wide: en_b also drives the freeze dummy's gate" if first else None)

    # phase latch clock: both rings frozen, then a long-L delay for the phase buffers
    block.nor2("go_s", "go_f", "frozen", 2.52, 0.42, note="small load on the freeze nodes")
    block.inverter("frozen", "pd0", 0.42, 0.42, LATCH_DELAY_LENGTH, note="phase latch delay: longest buffer delay at ss_hot plus margin")
    block.inverter("pd0", "pd1")
    chain = ["pd0", "pd1"]
    block.nand2("frozen", chain[-1], "pc_b", note="falls at once on the next start, rises after the delay")
    block.inverter("pc_b", "phase_clk", 5.04, 2.52, note="drives six latches")

    # done once the latches have resolved, cleared with phase_clk at the next start
    block.delay_chain("phase_clk", ["dn1", "dn2"], DONE_LENGTH, "latch resolve time")
    block.inverter("dn2", "dn3")
    block.inverter("dn3", "dn4")
    block.nand2("phase_clk", "dn4", "done_b")
    block.inverter("done_b", "done", 1.68, 0.84)

    for net in ("en_s", "en_s_b", "en_f", "en_f_b"):
        block.wire(net, "8f", "enable wire to the ring")
    block.wire("phase_clk", "6f", "clock wire to the phase latches")
    block.wire("clr_catch", "6f", "clear wire to the catch latches")
    block.wire("caught", "4f", "freeze wire from the catch latches")
    block.wire("armed", "2f", "arm wire")
    block.wire("stop_b", "2f", "stop wire")
    block.wire("rst_b", "2f", "latch reset wire")
    block.wire("a", "2f", "latch wire")
    block.wire("b", "2f", "latch wire")
    block.wire("done", "5f", "done wire")
    block.wire("sign", "3f", "output wire")
    return block.finish()


def strongarm(block, phase, prefix, output, first):
    positive, negative = phase, f"{prefix}_n"
    out_p, out_n, left, right, tail = (f"{prefix}_{node}" for node in ("op", "on", "l", "r", "t"))
    block.inverter(phase, negative, 0.84, 0.42, note="local complement of the phase" if first else None)
    block.nmos(tail, "phase_clk", "vss", 2.52, note="strongarm tail, evaluates on phase_clk" if first else None)
    block.nmos(left, positive, tail, 1.26)
    block.nmos(right, negative, tail, 1.26)
    block.nmos(out_n, out_p, left, 1.26)
    block.nmos(out_p, out_n, right, 1.26)
    block.pmos(out_n, out_p, "vdd", 1.26)
    block.pmos(out_p, out_n, "vdd", 1.26)
    for node in (out_n, out_p, left, right):
        block.pmos(node, "phase_clk", "vdd", 0.42, note="precharge while phase_clk is low" if first and node == out_n else None)
    block.nand2(out_n, f"{prefix}_qb", output, 1.68, 1.26, note="holds through the precharge" if first else None)
    block.nand2(out_p, output, f"{prefix}_qb", 1.68, 1.26)


def phase_latch():
    phases = "sq0 sq1 sq2 fq0 fq1 fq2"
    outputs = "ps0 ps1 ps2 pf0 pf1 pf2"
    block = FrontEnd("phase_latch", "vdd vss", f"phase_clk {phases}", outputs, GENERATOR)
    for k, (phase, output) in enumerate(zip(phases.split(), outputs.split())):
        strongarm(block, phase, f"l{k}", output, k == 0)
    for output in outputs.split():
        block.wire(output, "3f", "output wire to the logic")
    block.wire("phase_clk", "4f", "clock wire")
    return block.finish()


# rising-edge TSPC toggle with a clear: y held low and qb high, whatever the clock's level. Weak
# keepers hold y and qb while the ring is frozen, since a hot dynamic node drifts within nanoseconds
# and qb also clocks the next bit
def tspc_clear(block, clock, qb, out, prefix, note=None):
    x, y, a, b, c, p = (f"{prefix}_{node}" for node in "xyabcp")
    block.pmos(a, qb, "vdd", 1.68, note=note)
    block.pmos(x, clock, a, 1.68)
    block.nmos(x, qb, "vss", 0.84)
    block.pmos(p, "clr", "vdd", 2.52, note="clear opens the precharge, so nothing fights it" if note else None)
    block.pmos(y, clock, p, 2.52)
    block.nmos(y, x, b, 3.36)
    block.nmos(b, clock, "vss", 3.36)
    block.nmos(y, "clr", "vss", 0.84)
    block.pmos(qb, y, "vdd", 2.52, note="wide: qb also clocks the next bit" if note else None)
    block.nmos(qb, clock, c, 2.52)
    block.nmos(c, y, "vss", 2.52)
    block.pmos(qb, "clr_b", "vdd", 0.84)
    block.inverter(qb, out, note="output buffer, also drives the qb keeper" if note else None)
    block.pmos(y, qb, "vdd", 0.42, 0.3, note="weak keepers, a sixth of the stages they hold" if note else None)
    block.nmos(y, qb, b, 0.42, 0.3, note="through the clocked foot, so it never fights the precharge" if note else None)
    block.pmos(qb, out, "vdd", 0.42, 0.3)
    block.nmos(qb, out, "vss", 0.42, 0.3)


def lap_counter(bits):
    block = FrontEnd(f"lap_counter{bits}", "vdd vss", "clk clr", " ".join(f"c{i}" for i in range(bits)), GENERATOR)
    block.inverter("clr", "clr_b", 1.68, 0.84)

    clock = "clk"
    for i in range(min(TSPC_BITS, bits)):
        tspc_clear(block, clock, f"qb{i}", f"c{i}", f"t{i}",
                   note=f"bit {i}: TSPC toggle, two stages a bit for the ripple" if i == 0 else None)
        clock = f"qb{i}"

    clock_b = f"c{TSPC_BITS - 1}"
    for i in range(TSPC_BITS, bits):
        master, master_b, master_feedback, slave, slave_feedback = (
            f"m{i}", f"mb{i}", f"fm{i}", f"s{i}", f"fs{i}")
        block.nmos(master, clock_b, slave_feedback, 0.42, note=f"bit {i}: static toggle, holds when hot")
        block.pmos(master, clock, slave_feedback, 0.42)
        block.nand2(master, "clr_b", master_b, 0.84, 0.84, note="clear sets the master's output")
        block.inverter(master_b, master_feedback, 0.42, 0.42)
        block.nmos(master, clock, master_feedback, 0.42, note="clocked feedback, no ratio fight")
        block.pmos(master, clock_b, master_feedback, 0.42)
        block.nmos(slave, clock, master_b, 0.42)
        block.pmos(slave, clock_b, master_b, 0.42)
        block.nor2(slave, "clr", f"c{i}", 1.68, 0.42, note="clear zeroes the bit")
        block.inverter(f"c{i}", slave_feedback, 0.84, 0.42)
        block.nmos(slave, clock_b, slave_feedback, 0.42)
        block.pmos(slave, clock, slave_feedback, 0.42)
        clock, clock_b = slave_feedback, f"c{i}"

    block.wire("clr", "3f", "clear wire")
    for i in range(bits):
        block.wire(f"c{i}", "3f", "output wire")
    return block.finish()


def blocks():
    yield tdc_control()
    yield phase_latch()
    yield lap_counter(12)
    yield lap_counter(5)


if __name__ == "__main__":
    write_all(blocks())
