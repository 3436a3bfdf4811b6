from sheet import Sheet, write_all

GENERATOR = "xschem/gen/dco.py"


def new_sheet(name, left, right):
    sheet = Sheet(name, GENERATOR)
    for pin, direction in left:
        sheet.port(pin, direction, side="left")
    for pin, direction in right:
        sheet.port(pin, direction, side="right")
    return sheet


def bias():
    sheet = new_sheet("bias", [("vdd", "inout"), ("vss", "inout")], [("vbp", "out"), ("vbn", "out")])
    sheet.mos("pfet_01v8_lvt", "M1", 0, 0, "vbp", "vbp", "vdd", "vdd", W=15, L=0.35, nf=3, mult=1,
              note="reference diode, 3 units of the tail's 5/0.35")
    sheet.resistor("res_high_po_0p35", "R1", 0, 200, "vbp", "vss", "vss", L=6.4,
                   note="6.7 kohm: 165 uA at vsg near 0.68 V")
    sheet.mos("pfet_01v8_lvt", "M2", 300, 0, "vbn", "vbp", "vdd", "vdd", W=5, L=0.35, nf=1, mult=1,
              note="one unit, about 60 uA into the nfet diode")
    sheet.mos("nfet_01v8", "M3", 300, 200, "vbn", "vbn", "vss", "vss", W=1, L=1, nf=1, mult=6,
              note="6 units of 1/1: a 1-unit mirror gives about 10 uA")
    sheet.mim("C1", 600, 0, "vdd", "vbp", W=20, L=20, MF=1, note="vbp decoupling, 0.81 pF")
    sheet.mim("C2", 600, 200, "vbn", "vss", W=15, L=15, MF=1, note="vbn decoupling, 0.46 pF")
    sheet.capacitor("C3", 900, 0, "vbp", "30f", note="vbp wire to the DCO tail")
    sheet.capacitor("C4", 900, 200, "vbn", "40f", note="vbn wire to the TDC trim DACs")
    return sheet


def core(fixed_mf, fixed_size):
    sheet = new_sheet("dco_core", [("vdd", "inout"), ("vss", "inout"), ("vbp", "in"), ("dco_en", "in")],
                      [("outp", "inout"), ("outn", "inout"), ("ck_div", "out"), ("ck_post", "out")])

    sheet.text(-100, -300, "cross-coupled pair")
    sheet.mos("nfet_01v8_lvt", "M1", 0, 0, "outp", "outn", "vss", "vss", W=60, L=0.15, nf=12,
              note="lvt and wide: 2.25 mA at vgs near 0.75 V leaves headroom for the tail")
    sheet.mos("nfet_01v8_lvt", "M2", 300, 0, "outn", "outp", "vss", "vss", W=60, L=0.15, nf=12)
    sheet.mos("pfet_01v8_lvt", "M3", 0, -200, "outp", "outn", "tail", "vdd", W=160, L=0.35, nf=32,
              note="lvt at its minimum length: 2.25 mA at vsg near 0.75 V")
    sheet.mos("pfet_01v8_lvt", "M4", 300, -200, "outn", "outp", "tail", "vdd", W=160, L=0.35, nf=32)
    sheet.mos("pfet_01v8_lvt", "M5", 150, -400, "tail", "tail_gate", "vdd", "vdd", W=500, L=0.35, nf=100,
              note="tail, 100 units of 5/0.35 against 3 in the bias diode: 4.3 mA at its lower vds")
    sheet.capacitor("C1", 500, -400, "tail", "15f", note="tail wire")

    sheet.text(600, -300, "tail enable")
    sheet.mos("nfet_01v8", "M6", 700, -200, "vbp", "dco_en", "tail_gate", "vss", W=1, L=0.15,
              note="pass gate to vbp, small: the tail gate settles in a few ns")
    sheet.mos("pfet_01v8", "M7", 1000, -200, "tail_gate", "dco_enb", "vbp", "vdd", W=2, L=0.15)
    sheet.mos("pfet_01v8", "M8", 1300, -200, "tail_gate", "dco_en", "vdd", "vdd", W=1, L=0.15,
              note="standby: tail gate to vdd")
    sheet.mos("pfet_01v8", "M9", 1600, -200, "dco_enb", "dco_en", "vdd", "vdd", W=0.84, L=0.15,
              note="enable inverter")
    sheet.mos("nfet_01v8", "M10", 1600, 0, "dco_enb", "dco_en", "vss", "vss", W=0.42, L=0.15)

    sheet.text(600, 200, "fixed tank capacitance")
    sheet.mim("C2", 700, 300, "outp", "outn", W=fixed_size, L=fixed_size, MF=fixed_mf,
              note="sets 3.2 GHz at mid codes with the coil")
    sheet.capacitor("C3", 1000, 300, "outn", "25f", note="bottom plate of C2 to substrate")
    sheet.capacitor("C4", 1200, 300, "outp", "40f", note="tank wire, core to banks")
    sheet.capacitor("C5", 1400, 300, "outn", "40f", note="tank wire, core to banks")

    for index, (tank, out) in enumerate((("outp", "ck_div"), ("outn", "ck_post"))):
        x = 0
        y = 600 + 400 * index
        number = 10 * index
        sheet.text(x - 100, y - 120, f"{out} buffer")
        sheet.mim(f"C{10 + number}", x, y, tank, f"{out}_in", W=4, L=4, MF=1,
                  note="ac coupling, 34 fF against 10 fF of gate")
        sheet.resistor("res_xhigh_po_0p35", f"R{10 + number}", x + 200, y, f"{out}_1", f"{out}_in", "vss", L=17.5,
                       note="130 kohm self-bias at the inverter threshold")
        sheet.mos("pfet_01v8", f"M{20 + number}", x + 400, y - 100, f"{out}_1", f"{out}_in", "vdd", "vdd",
                  W=4, L=0.15, note="equal first stages on both tank nodes")
        sheet.mos("nfet_01v8_lvt", f"M{21 + number}", x + 400, y + 100, f"{out}_1", f"{out}_in", "vss", "vss",
                  W=2, L=0.15, note="lvt nfet keeps gain at ss, 1.71 V, -40 C")
        sheet.mim(f"C{12 + number}", x + 600, y, f"{out}_1", f"{out}_1c", W=4, L=4, MF=1)
        sheet.resistor("res_xhigh_po_0p35", f"R{12 + number}", x + 800, y, f"{out}_2", f"{out}_1c", "vss", L=17.5,
                       note="self-biased too, so a small swing meets its own threshold")
        sheet.mos("pfet_01v8", f"M{22 + number}", x + 1000, y - 100, f"{out}_2", f"{out}_1c", "vdd", "vdd",
                  W=8, L=0.15)
        sheet.mos("nfet_01v8_lvt", f"M{23 + number}", x + 1000, y + 100, f"{out}_2", f"{out}_1c", "vss", "vss",
                  W=4, L=0.15)
        if out == "ck_div":
            sheet.mos("pfet_01v8", f"M{24 + number}", x + 1300, y - 100, out, f"{out}_2", "vdd", "vdd", W=16,
                      L=0.15, nf=2, note="divider input and its wire")
            sheet.mos("nfet_01v8", f"M{25 + number}", x + 1300, y + 100, out, f"{out}_2", "vss", "vss", W=8,
                      L=0.15, nf=2)
        else:
            sheet.mos("pfet_01v8", f"M{24 + number}", x + 1300, y - 100, f"{out}_3", f"{out}_2", "vdd", "vdd",
                      W=12, L=0.15, note="one stage more: 57.5 um of post-divider clock gate")
            sheet.mos("nfet_01v8", f"M{25 + number}", x + 1300, y + 100, f"{out}_3", f"{out}_2", "vss", "vss",
                      W=6, L=0.15)
            sheet.mos("pfet_01v8", f"M{26 + number}", x + 1600, y - 100, out, f"{out}_3", "vdd", "vdd", W=30,
                      L=0.15, nf=2)
            sheet.mos("nfet_01v8", f"M{27 + number}", x + 1600, y + 100, out, f"{out}_3", "vss", "vss", W=15,
                      L=0.15, nf=2)
        sheet.capacitor(f"C{11 + number}", x + 1900, y, out, "20f", note="wire to the next stage")
    return sheet


def switched_bank(name, prefix, cap_size, switch_width, switch_fingers, pull_up_length, notes):
    sheet = new_sheet(name, [("vdd", "inout"), ("vss", "inout")] + [(f"{prefix}{i}", "in") for i in range(5)],
                      [("outp", "inout"), ("outn", "inout")])
    for i in range(5):
        weight = 2 ** i
        bit = f"{prefix}{i}"
        plate_p, plate_n = f"plate{i}p", f"plate{i}n"
        x = 600 * i
        first = i == 0
        sheet.text(x - 50, -350, f"bit {i}, weight {weight}")
        sheet.mim(f"C{2 * i}", x, -200, "outp", plate_p, W=cap_size, L=cap_size, MF=weight,
                  note=notes["cap"] if first else None)
        sheet.mim(f"C{2 * i + 1}", x + 300, -200, "outn", plate_n, W=cap_size, L=cap_size, MF=weight)
        sheet.mos("nfet_01v8", f"M{10 * i}", x + 100, 0, plate_p, bit, plate_n, "vss",
                  W=switch_width * switch_fingers * weight, L=0.15, nf=switch_fingers * weight,
                  note=notes["switch"] if first else None)
        sheet.mos("nfet_01v8", f"M{10 * i + 1}", x, 200, plate_p, bit, "vss", "vss", W=0.42, L=0.15, mult=weight,
                  note="plates to 0 V when set, one a unit" if first else None)
        sheet.mos("nfet_01v8", f"M{10 * i + 2}", x + 300, 200, plate_n, bit, "vss", "vss", W=0.42, L=0.15,
                  mult=weight)
        sheet.mos("pfet_01v8", f"M{10 * i + 3}", x, 400, plate_p, bit, "vdd", "vdd", W=0.42, L=pull_up_length,
                  mult=weight, note=notes["pull_up"] if first else None)
        sheet.mos("pfet_01v8", f"M{10 * i + 4}", x + 300, 400, plate_n, bit, "vdd", "vdd", W=0.42,
                  L=pull_up_length, mult=weight)
    sheet.capacitor("C100", 0, 700, "outp", notes["wire"], note="tank wire along the bank")
    sheet.capacitor("C101", 300, 700, "outn", notes["wire"])
    return sheet


def fine():
    bits = [f"f{i}" for i in range(64)] + ["fd"]
    sheet = new_sheet("dco_bank_fine", [("vdd", "inout"), ("vss", "inout")] + [(bit, "in") for bit in bits],
                      [("outp", "inout"), ("outn", "inout")])
    for i, bit in enumerate(bits):
        x = 500 * (i % 8)
        y = 300 * (i // 8)
        first = i == 0
        sheet.mos("nfet_01v8", f"M{2 * i}", x, y, "outp", bit, "outp", "vss", W=0.42, L=0.15,
                  note="minimum device, about 0.4 fF from off to inverted" if first else None)
        sheet.mos("nfet_01v8", f"M{2 * i + 1}", x + 200, y, "outn", bit, "outn", "vss", W=0.42, L=0.15)
    sheet.text(-100, -150, "gate high inverts the channel, so a set bit adds capacitance")
    sheet.capacitor("C1", 0, 3000, "outp", "30f", note="tank wire along the bank")
    sheet.capacitor("C2", 300, 3000, "outn", "30f")
    return sheet


def blocks():
    yield bias()
    yield core(fixed_mf=4, fixed_size=10.91)
    yield switched_bank("dco_bank_coarse", "c", cap_size=6.1, switch_width=6, switch_fingers=4, pull_up_length=4,
                        notes={"cap": "unit 78 fF", "switch": "24 um a unit: 37 ohm, switch Q near 34",
                               "pull_up": "weak L 4 pull-up reverse-biases the off switch",
                               "wire": "40f"})
    yield switched_bank("dco_bank_medium", "m", cap_size=2.14, switch_width=1.5, switch_fingers=1,
                        pull_up_length=2,
                        notes={"cap": "unit 10.5 fF", "switch": "1.5 um a unit, scaled with the cap",
                               "pull_up": "L 2 pull-up: less gate capacitance on the plate",
                               "wire": "25f"})
    yield fine()


if __name__ == "__main__":
    write_all(blocks())
