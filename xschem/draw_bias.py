"""Write xschem/gaspar_bias.sch and .sym."""

from sheet import Sheet, symbol

PORTS = [("iref", "in"), ("pd", "in"), ("pdb", "out"), ("trim3", "in"),
         ("trim2", "in"), ("trim1", "in"), ("trim0", "in"), ("vbn", "out"),
         ("vbp", "out"), ("vcasn", "out"), ("ir", "inout"), ("vbl", "out"),
         ("fast", "out"), ("rsrc", "out"), ("rfb", "in"), ("vdd", "inout"), ("vss", "inout")]


def row(sheet, x0, y, count, place, step=120):
    for index in range(count):
        place(index, x0 + step * index, y)


def chain(prefix, count, first, last):
    nets = [first] + [f"{prefix}{index}" for index in range(1, count)] + [last]
    return list(zip(nets[:-1], nets[1:]))


def build():
    sh = Sheet(PORTS)
    y = 0

    # POWER-DOWN AND TRIM LOGIC
    sh.mos("pfet", "MPD1", 0, y, 1, 0.15, 1, "pdb", "pd", "vdd", "vdd")
    sh.mos("nfet", "MND1", 0, y + 100, 0.5, 0.15, 1, "pdb", "pd", "vss", "vss")
    for bit in range(4):
        x = 160 + 140 * bit
        sh.mos("pfet", f"MPT{bit}", x, y, 1, 0.15, 1, f"trimb{bit}", f"trim{bit}", "vdd", "vdd")
        sh.mos("nfet", f"MNT{bit}", x, y + 100, 0.5, 0.15, 1, f"trimb{bit}", f"trim{bit}", "vss", "vss")
    sh.text("minimum inverters for pd and the trim bits, static levels only", 0, y + 150)

    # REFERENCE DIODE AND IREF SWITCH
    y = 400
    sh.mos("nfet", "MSI", 0, y, 2, 0.15, 1, "iref", "pdb", "nref", "vss")
    sh.mos("nfet", "MPN", 0, y + 100, 0.5, 0.15, 1, "nref", "pd", "vss", "vss")
    sh.text("iref switch opens in power-down, the bench mirror stops at compliance", -60, y + 150)
    row(sh, 200, y, 25, lambda i, x, yy: sh.mos("nfet", f"MR{i}", x, yy, 1, 2, 1, "nref", "nref", "vss", "vss"))
    sh.text("25 units W1 L2 at 0.2 uA: the same unit in series and parallel sets Ir = iref/500", 200, y + 50)

    # VBP DIODE, ITS FEED AND FILTER
    y = 700
    row(sh, 200, y, 20, lambda i, x, yy: sh.mos("nfet", f"MF{i}", x, yy, 1, 2, 1, "vbpd", "nref", "vss", "vss"))
    sh.text("20 reference units feed 4 uA into the vbp diode", 200, y + 50)
    sh.mos("pfet", "MP0", 0, y, 2, 2, 1, "vbpd", "vbpd", "vdd", "vdd")
    sh.mos("pfet", "MPU", -200, y, 1, 0.15, 1, "vbpd", "pdb", "vdd", "vdd")
    sh.text("vbp diode is one load unit W2 L2 at 4 uA", -200, y + 50)
    for i, (a, b) in enumerate(chain("rp", 55, "vbpd", "vbp")):
        sh.res(f"RP{i}", 2800 + 100 * i, y, 90, a, b)
    for i in range(5):
        sh.cap(f"CP{i}", 2800 + 100 * i, y + 150, 20, 20, "vbp", "vdd")
    sh.text("RP = 55 x 90 um = 5 MOhm with CP = 4 pF to vdd: corner near 8 kHz, so the noise of the "
            "reference and feed units stays off the load, the input cascode and the follower source", 2800, y + 200)
    sh.mos("nfet", "MBYP", 2600, y, 1, 0.15, 1, "vbpd", "fast", "vbp", "vss")
    sh.mos("pfet", "MPU2", 2600, y + 150, 0.42, 2, 1, "vbp", "pdb", "vdd", "vdd")
    sh.text("bypass shorts RP in power-down and for a few us after release; "
            "MPU2 takes vbp to vdd in power-down, which the nfet bypass cannot. MPU2 is long because "
            "its off-state leakage at ff_hot, through RP, lifted vbp 50 mV above vbpd", 2400, y + 250)

    # VBN DIODE, FILTER AND WAKE BYPASS
    y = 1000
    sh.mos("pfet", "MPN0", 200, y, 2, 2, 1, "vbnd", "vbp", "vdd", "vdd")
    sh.mos("nfet", "MNC0", 200, y + 100, 4, 0.5, 1, "vbnd", "vcasn", "nb0", "vss")
    sh.mos("nfet", "MNB0", 200, y + 200, 4, 4, 1, "nb0", "vbnd", "vss", "vss")
    sh.text("vbn diode is one sink unit under an M3 replica, so its Vds is the folding node's", 200, y + 250)
    for i, (a, b) in enumerate(chain("rf", 22, "vbnd", "vbn")):
        sh.res(f"RF{i}", 500 + 100 * i, y, 90, a, b)
    sh.text("RF = 22 x 90 um = 2 MOhm with CF = 20 pF puts the filter corner near 4 kHz, "
            "so the line adds about half the sink's own noise in the shaper's band", 500, y + 50)
    for i in range(25):
        sh.cap(f"CF{i}", 500 + 100 * i, y + 150, 20, 20, "vbn", "vss")
    sh.mos("nfet", "MBY", 0, y, 1, 0.15, 1, "vbnd", "fast", "vbn", "vss")
    sh.text("bypass shorts RF in power-down and for a few us after release, "
            "because RF CF alone would take about 40 us to settle", -60, y + 50)
    sh.mos("nfet", "MPB1", -200, y, 0.5, 0.15, 1, "vbnd", "pd", "vss", "vss")
    sh.mos("nfet", "MPB2", -200, y + 100, 0.5, 0.15, 1, "vbn", "pd", "vss", "vss")

    # WAKE WINDOW AND BOOST
    y = 1400
    sh.mos("pfet", "MDL1", 0, y, 0.42, 20, 1, "dly", "pd", "vdd", "vdd")
    sh.mos("nfet", "MDL2", 0, y + 100, 0.5, 0.15, 1, "dly", "pd", "vss", "vss")
    for i in range(3):
        sh.cap(f"CD{i}", 150 + 100 * i, y, 20, 20, "dly", "vss")
    sh.mos("pfet", "MPF", 500, y, 1, 0.15, 1, "fast", "dly", "vdd", "vdd")
    sh.mos("nfet", "MNF", 500, y + 100, 0.5, 0.15, 1, "fast", "dly", "vss", "vss")
    sh.mos("pfet", "MPG", 650, y, 1, 0.15, 1, "fastb", "fast", "vdd", "vdd")
    sh.mos("nfet", "MNG", 650, y + 100, 0.5, 0.15, 1, "fastb", "fast", "vss", "vss")
    sh.text("weak W0.42 L20 pfet charges 2.4 pF, so fast stays high for a few us after pd falls", 0, y + 150)
    y = 1700
    sh.mos("pfet", "MSX", 0, y, 2, 0.15, 1, "vbnd", "fastb", "bx", "vdd")
    sh.mos("nfet", "MSY", 0, y + 200, 2, 0.15, 1, "vbnd", "fast", "by", "vss")
    for i in range(7):
        x = 200 + 120 * i
        sh.mos("pfet", f"MPX{i}", x, y, 2, 2, 1, "bx", "vbp", "vdd", "vdd")
        sh.mos("nfet", f"MNCX{i}", x, y + 200, 4, 0.5, 1, "by", "vcasn", f"nbx{i}", "vss")
        sh.mos("nfet", f"MNBX{i}", x, y + 300, 4, 4, 1, f"nbx{i}", "vbnd", "vss", "vss")
    sh.text("during the window seven more feed and diode units at the same density charge CF "
            "at 32 uA, so vbn is back within 1 us and does not move when they drop out", 200, y + 350)

    # CASCODE GATE
    y = 2200
    sh.mos("pfet", "MPC", 0, y, 2, 2, 1, "vcasn", "vbp", "vdd", "vdd")
    sh.mos("nfet", "MT", 200, y, 4, 0.5, 1, "vcasn", "vcasn", "mid", "vss")
    for i, (a, b) in enumerate(chain("mb", 5, "mid", "vss")):
        sh.mos("nfet", f"MB{i}", 400 + 120 * i, y, 2, 2, 1, a, "vcasn", b, "vss")
    sh.mos("nfet", "MPV", -200, y, 0.5, 0.15, 1, "vcasn", "pd", "vss", "vss")
    sh.text("MT replicates M3 at 4 uA; five sink units in series with their gates on vcasn "
            "hold mid, the folding-node replica, at 0.27 to 0.34 V", 200, y + 50)

    # REPLICA CURRENT IR
    y = 2500
    for i, (a, b) in enumerate(chain("is", 19, "ir", "vss")):
        sh.mos("nfet", f"MI{i}", 200 + 120 * i, y, 1, 2, 1, a, "nref", b, "vss")
    sh.text("19 reference units in series: 0.2 uA / 19 = 10.5 nA, saturated from 0.1 V. "
            "The extra 5% centres RF against N^2 UT / 10 nA over the corners", 200, y + 50)
    sh.mos("nfet", "MIBS", 200, y + 150, 1, 2, 1, "ir", "fast", "irboost", "vss")
    for i in range(5):
        sh.mos("nfet", f"MIB{i}", 400 + 120 * i, y + 150, 1, 2, 1, "irboost", "nref", "vss", "vss")
    sh.text("during the window five reference units add 1 uA to ir, so ir follows csa down fast and "
            "sits below its final level when fast falls; MIBS is long so its leakage stays off ir", 200, y + 200)

    # TRIM DAC
    y = 2800
    for i in range(2):
        sh.mos("nfet", f"MFT{i}", -200 + 120 * i, y + 150, 1, 2, 1, "vbt", "nref", f"ft{i}", "vss")
        sh.mos("nfet", f"MFS{i}", -200 + 120 * i, y + 250, 1, 2, 1, f"ft{i}", "nref", "vss", "vss")
    sh.text("two stacks of two units give 0.2 uA with less DIBL at the DAC diode's Vds", -200, y + 300)
    sh.mos("pfet", "MPT", -200, y, 1, 0.15, 1, "vbt", "pdb", "vdd", "vdd")
    row(sh, 200, y, 20, lambda i, x, yy: sh.mos("pfet", f"MTD{i}", x, yy, 1, 4, 1, "vbt", "vbt", "vdd", "vdd"))
    sh.text("DAC diode: 20 units W1 L4 share one reference unit, 10 nA each", 200, y + 50)
    unit = 0
    for bit in range(4):
        yy = y + 150 + 200 * bit
        for i in range(2 ** bit):
            sh.mos("pfet", f"MDAC{unit}", 200 + 120 * i, yy, 1, 4, 1, f"dac{bit}", "vbt", "vdd", "vdd")
            unit += 1
        sh.mos("pfet", f"MSON{bit}", 1300, yy, 1, 0.15, 1, "tap", f"trimb{bit}", f"dac{bit}", "vdd")
        sh.mos("nfet", f"MSOF{bit}", 1450, yy, 0.5, 0.15, 1, f"dac{bit}", f"trimb{bit}", "vss", "vss")
    sh.text("each bit is steered to the tap or to vss, so its units stay on and the DAC stays monotonic", 1300, y + 950)
    for stack in range(2):
        for i, (a, b) in enumerate(chain(f"of{stack}_", 5, "tap", "vss")):
            sh.mos("nfet", f"MOF{stack}_{i}", 1700 + 120 * i, y + 150 + 200 * stack, 1, 2, 1, a, "nref", b, "vss")
    sh.text("offset sink 2 x 0.2 uA / 5 = 80 nA = 8 LSB, so code 1000b leaves the tap at vdd/2", 1700, y + 550)

    # BASELINE DIVIDER
    y = 3900
    sh.mos("pfet", "MSD", 0, y, 4, 0.15, 1, "vtop", "pd", "vdd", "vdd")
    for i, (a, b) in enumerate(chain("dt", 9, "vtop", "tap")):
        sh.res(f"RT{i}", 200 + 100 * i, y, 90, a, b)
    for i, (a, b) in enumerate(chain("db", 9, "tap", "vss")):
        sh.res(f"RB{i}", 200 + 100 * i, y + 150, 90, a, b)
    sh.cap("CT", 1200, y, 14, 14, "tap", "vss")
    sh.text("9 + 9 segments of 90 um, about 815 kOhm each side: 1.1 uA and 407 kOhm at the tap, "
            "so one LSB is 10 nA", 200, y + 200)

    # FOLLOWER REPLICA AND BASELINE AMPLIFIER
    y = 4300
    sh.mos("pfet", "MRS", 0, y, 2, 2, 1, "rsrc", "vbp", "vdd", "vdd")
    sh.mos("pfet", "MREP0", 200, y + 100, 5, 0.35, 1, "vss", "vbl", "rsrc", "rsrc", model="pfet_01v8_lvt")
    sh.mos("pfet", "MREP1", 320, y + 100, 5, 0.35, 1, "vss", "vbl", "rsrc", "rsrc", model="pfet_01v8_lvt")
    sh.text("two follower units on one vbp unit, as the buffer's ten on five, with their drains "
            "on vss so Vsd matches (the unit's Vsg moves 60 mV between Vsd 0.3 and 1.2 V)", 200, y + 150)
    for i in range(4):
        sh.mos("pfet", f"MOT{i}", 500 + 120 * i, y - 200, 4, 2, 1, "tail", "vbo", "vdd", "vdd")
    sh.mos("pfet", "MOD", 1000, y - 200, 4, 2, 1, "vbo", "vbo", "vdd", "vdd")
    for i in range(5):
        sh.mos("nfet", f"MOR{i}", 1200 + 120 * i, y - 200, 1, 2, 1, "vbo", "nref", "vss", "vss")
    sh.mos("pfet", "MPO", 1900, y - 200, 1, 0.15, 1, "vbo", "pdb", "vdd", "vdd")
    sh.text("tail MOT: four W4 L2 units on a W4 L2 diode fed by five reference units (1 uA), 4 uA at an eighth of "
            "the vbp line's current density, so its Vdsat is near 0.1 V. On vbp it was in triode at ss_cold (DR23)",
            500, y - 130)
    sh.mos("pfet", "MOA", 700, y + 200, 16, 1, 1, "oa", "tap", "tail", "tail", model="pfet_01v8_lvt")
    sh.mos("pfet", "MOB", 900, y + 200, 16, 1, 1, "ob", "rfb", "tail", "tail", model="pfet_01v8_lvt")
    sh.text("pair W16 L1: the W8 L2 area for its offset, at a quarter of the current density, so its Vsg leaves "
            "MOT out of triode at ss_cold. MOC is W40 so the pair keeps its Vsd at ff_hot", 700, y + 170)
    sh.text("MOB's gate is the pin rfb and the replica source the pin rsrc, so the loop can be broken for a probe; "
            "the channel netlist joins them", 900, y + 250)
    sh.mos("pfet", "MOC0", 700, y + 300, 40, 0.5, 1, "om", "vbl", "oa", "oa", model="pfet_01v8_lvt")
    sh.mos("pfet", "MOC1", 900, y + 300, 40, 0.5, 1, "vbl", "vbl", "ob", "ob", model="pfet_01v8_lvt")
    sh.mos("nfet", "MOL0", 700, y + 400, 2, 8, 1, "om", "om", "vss", "vss")
    sh.mos("nfet", "MOL1", 900, y + 400, 2, 8, 1, "vbl", "om", "vss", "vss")
    sh.text("amplifier drives vbl until the replica's source equals the tap; "
            "MOC0 and MOC1 have their gates on vbl, so both pair drains follow vbl and the pair sees "
            "equal Vsd at every corner (vbl spans 0.36 to 0.86 V)", 500, y + 450)
    for i in range(3):
        sh.cap(f"CL{i}", 1200 + 100 * i, y + 100, 20, 20, "vbl", "vss")
    sh.mos("nfet", "MPL", 1200, y + 300, 0.5, 0.15, 1, "vbl", "pd", "vss", "vss")
    sh.text("2.4 pF on vbl: dominant pole of the loop (4 MHz) and low impedance above it", 1200, y + 150)
    return sh


if __name__ == "__main__":
    build().write("gaspar_bias", "draw_bias.py")
    symbol("gaspar_bias", PORTS)
