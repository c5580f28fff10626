"""Write gaspar_shaper and gaspar_buffer schematics and symbols."""

from sheet import Sheet, symbol

SHAPER_PORTS = [("csa", "in"), ("sh", "out"), ("vbl", "in"), ("vss", "inout")]
BUFFER_PORTS = [("sh", "in"), ("out", "out"), ("vbp", "in"), ("vdd", "inout"), ("vss", "inout")]


def shaper(unit_length, cap_side):
    sheet = Sheet(SHAPER_PORTS)

    def resistor(name, x, y, top, bottom):
        sheet.res(name, x, y, unit_length, top, bottom)

    def capacitor(name, x, y, top, bottom):
        sheet.cap(name, x, y, cap_side, cap_side, top, bottom)

    # C1, CSA TO CR
    capacitor("C1A", 0, 0, "cr", "csa")
    capacitor("C1B", 100, 0, "cr", "csa")
    sheet.text("C1 = 1 pF in two 0.5 pF plates, so capm stays under 20 um\nbottom plate (m3) on csa, the driven side", -40, 50)

    # R1, CR TO VBL
    letters = "ABCDEFGHIJKL"
    nets = ["cr"] + [f"r1n{i}" for i in range(1, 6)] + ["vbl"]
    for i in range(6):
        resistor(f"R1{letters[i]}", 300 + 120 * i, 0, nets[i], nets[i + 1])
    sheet.text("R1 = 0.84 MOhm in 6 units. The unit length puts the peak at 0.96 us at tt in the channel, midway in ratio between\nthe limits at the crossings ff_hot_rchigh and ss_cold_rclow with the reset on the vdd well,\nwith tauF, the core's output resistance, the poly capacitance and the follower load included", 260, 60)

    # R2, CR TO SH
    nets = ["cr"] + [f"r2n{i}" for i in range(1, 12)] + ["sh"]
    for i in range(12):
        resistor(f"R2{letters[i]}", 300 + 120 * (i % 6), 200 + 160 * (i // 6), nets[i], nets[i + 1])
    sheet.text("R2 = 1.69 MOhm, 12 units of the R1 unit, so R2/R1 = 2 tracks", 260, 420)

    # C2, SH TO VSS
    capacitor("C2", 0, 300, "sh", "vss")
    sheet.text("C2 = 0.5 pF, the C1 plate", -40, 350)
    return sheet


def buffer():
    sheet = Sheet(BUFFER_PORTS)

    def pfet(name, model, width, length, x, y, source, gate, drain, body):
        sheet.mos("pfet", name, x, y, width, length, 1, drain, gate, source, body, model=model)

    # CURRENT SOURCE
    for i in range(5):
        pfet(f"M{i + 11}", "pfet_01v8", 2, 2, 120 * i, -100, "vdd", "vbp", "out", "vdd")
    sheet.text("M11..M15 vbp units (W2 L2 at 4 uA), 20 uA into out", -20, -40)

    # FOLLOWER
    for i in range(10):
        pfet(f"M{i + 1}", "pfet_01v8_lvt", 5, 0.35, 120 * (i % 5), 150 + 160 * (i // 5), "out", "sh", "vss", "out")
    sheet.text("M1..M10 follower, lvt W5 L0.35 at 2 uA each\nbody on out in one shared n-well. The vbl replica copies this unit", -20, 480)
    return sheet


if __name__ == "__main__":
    shaper(unit_length=141.9, cap_side=15.66).write("gaspar_shaper", "draw_shaper_buffer.py")
    buffer().write("gaspar_buffer", "draw_shaper_buffer.py")
    symbol("gaspar_shaper", SHAPER_PORTS)
    symbol("gaspar_buffer", BUFFER_PORTS)
