"""Write the amp and reset schematics and symbols."""

from sheet import Sheet, symbol

# AMPLIFIER
AMP_PORTS = [("in", "in"), ("csa", "out"), ("vbn", "in"), ("vbp", "in"), ("vcasn", "in"),
             ("vdd", "inout"), ("vss", "inout")]
sheet = Sheet(AMP_PORTS)
sheet.mos("pfet", "M1", 0, -300, 200, 0.18, 20, "drain1", "in", "vdd", "vdd")
sheet.text("M1 input: 40 uA at gm/Id near 15, Cgg 0.16 pF. L0.15 leaves M4 0.19 V at ff_hot, so L0.18", 60, -330)
sheet.mos("pfet", "M5", 0, -150, 40, 0.5, 4, "fold", "vbp", "drain1", "vdd")
sheet.text("M5 input cascode on vbp: takes ro of M1 off the fold node (+7 dB), no extra current", 60, -180)
for index in range(11):
    x = -200 + 120 * index
    sheet.mos("nfet", f"M2{chr(ord('a') + index)}", x, 100, 4, 4, 1, "fold", "vbn", "vss", "vss")
sheet.text("M2 folding sink: 11 units W4 L4 of the vbn line, 44 uA; the area keeps their 1/f noise below M1's white noise", -200, 150)
sheet.mos("nfet", "M3", 0, -20, 4, 0.5, 1, "csa", "vcasn", "fold", "vss")
sheet.text("M3 cascode: 4 uA, the vcasn unit", 60, -50)
sheet.mos("pfet", "M4", 300, -300, 2, 2, 1, "csa", "vbp", "vdd", "vdd")
sheet.text("M4 load: one vbp unit, 4 uA", 360, -330)
sheet.write("gaspar_amp", "draw_amp_reset.py")
symbol("gaspar_amp", AMP_PORTS)

# RESET
RESET_PORTS = [("in", "inout"), ("csa", "inout"), ("vg", "inout"), ("ir", "inout"), ("pd", "in"),
               ("pdb", "in"), ("fast", "in"), ("vbp", "in"), ("vdd", "inout"), ("vss", "inout")]
UNITS = 20
CASCODES = 85
TIES = 5
PIECES = 50
WAKE_PIECES = 20
RAMP_UNITS = 4
UNIT_L = 2
sheet = Sheet(RESET_PORTS)
sheet.cap("CF", 0, -400, 3.01, 3.01, "in", "csa")
sheet.text("CF 20 fF, bottom plate (c1, metal3) on csa", 30, -430)
chain = ["in"] + [f"series{index}" for index in range(1, UNITS)] + ["csa"]
for index in range(UNITS):
    sheet.mos("pfet", f"MR{index + 1}", 120 * index, -200, 0.42, UNIT_L, 1, chain[index + 1], "vg", chain[index], "well",
              model="pfet_01v8_lvt")
sheet.text("MR: 20 lvt units W0.42 L2 in series, RF = 400 UT / Ir. L2 keeps the gate-to-well capacitance near 40 fF, "
           "so the settling of vg after wake puts little charge into in", 0, -260)
sheet.text("MR sits in its own n-well on net well, which follows in at DC through MWT and stays quiet over the pulse. "
           "A well straight on in made MR's gate and junction capacitance a feedback path once vg follows csa", 0, -290)
ties = ["in"] + [f"tie{index}" for index in range(1, TIES)] + ["well"]
for index in range(TIES):
    sheet.mos("pfet", f"MWT{index + 1}", 2600 + 120 * index, -200, 0.42, UNIT_L, 1, ties[index + 1], "vg", ties[index],
              "well", model="pfet_01v8_lvt")
sheet.text("MWT: 5 MR units from in to the well, about 250 MOhm, so the well corner is near 1 kHz and its DC error "
           "stays below a millivolt", 2600, -260)
for index in range(UNITS):
    sheet.mos("pfet", f"MREP{index + 1}", 120 * index, 0, 0.42, UNIT_L, 1, "replica_drain", "irg", "replica", "csa",
              model="pfet_01v8_lvt")
sheet.text("MREP: 20 of the same unit in parallel, gate on irg, in the csa well so its Vsg matches MR's with no back bias", 0, -60)
for index in range(CASCODES):
    sheet.mos("pfet", f"MC{index + 1}", 120 * (index % 25), 1000 + 120 * (index // 25), 0.42, UNIT_L, 1, "ir", "irg",
              "replica_drain", "csa", model="pfet_01v8_lvt")
sheet.text("MC: 85 more units hold MREP near 2 UT of Vds. Their drains sit on ir, one level shift below their gates, "
           "so they stay saturated at ff_hot, where the unit needs only 40 mV of Vsg. The count centres RF between "
           "ss_cold and ff_hot", 0, 940)
sheet.mos("pfet", "MSW", 0, 200, 4, 1, 1, "replica", "pd", "csa", "csa", model="pfet_01v8_lvt")
sheet.text("MSW opens with pd high (DR1); lvt with body on csa, so its drop stays near 0.1 mV with csa at 0.8 V (ss_cold)", 60, 170)
sheet.mos("nfet", "MPD", 400, 200, 0.42, 2, 1, "vg", "pd", "vss", "vss")
sheet.text("MPD: long L, so its leakage through R_f stays far below Ir", 460, 170)
sheet.mos("pfet", "MPU", 800, 200, 1, 0.5, 1, "csa", "pdb", "vdd", "vdd")
sheet.text("MPU pulls csa to vdd in power-down", 860, 170)

# LEVEL SHIFT
sheet.mos("pfet", "MLX", 0, 1500, 1, 0.5, 1, "tail", "pd", "vdd", "vdd")
sheet.mos("pfet", "MLS", 0, 1650, 2.1, 8, 1, "shift", "vbp", "tail", "vdd")
sheet.text("MLS: about 1 uA from vbp (a quarter of a vbp unit's W/L), so irg moves CFLT at up to 0.5 V/us. "
           "MLX cuts it in power-down only. A shift started at the end of the wake window overshot irg by 0.25 V", 60, 1620)
sheet.mos("pfet", "MLA", 300, 1800, 8, 2, 2, "shiftn", "ir", "shift", "shift", model="pfet_01v8_lvt")
sheet.mos("pfet", "MLB", 600, 1800, 72, 2, 18, "irg", "irg", "shift", "shift", model="pfet_01v8_lvt")
sheet.text("MLA and MLB share a well on their source and carry equal currents through the mirror MLN1 MLN2. At a density "
           "ratio of 9 their Vsg differ by 0.118 V at tt, ss_cold and ff_hot, which irg sits above ir", 300, 1740)
sheet.mos("nfet", "MLN1", 300, 2000, 4, 2, 1, "shiftn", "shiftn", "vss", "vss", model="nfet_01v8_lvt")
sheet.mos("nfet", "MLN2", 600, 2000, 4, 2, 1, "irg", "shiftn", "vss", "vss", model="nfet_01v8_lvt")
sheet.text("MLN1 MLN2: lvt, for a low shiftn, which leaves MLA its Vsd when ir nears vss under leakage at ss_cold", 300, 2050)
sheet.mos("nfet", "MLD", 900, 1800, 0.42, 0.15, 1, "ir", "pd", "irg", "vss")
sheet.text("MLD holds ir with irg at vss in power-down, so the loop starts from the same state at every wake", 960, 1770)
sheet.cap("CIRD", 1200, 1800, 12, 12, "ir", "vss")
sheet.text("CIRD 0.3 pF on ir: keeps the loop through the shift well damped", 1230, 1770)

nodes = ["irg"] + [f"filter{index}" for index in range(1, PIECES)] + ["vg"]
for index in range(PIECES):
    x = 120 * index if index < 25 else 3400 + 120 * (index - 25)
    sheet.res(f"RFLT{index + 1}", x, 400, 90, nodes[index], nodes[index + 1], "vss")
sheet.text("R_f: 50 x L90, 5 MOhm (DR2). With 2 pF on vg it keeps vg from following irg, and irg from following csa through the gates of MREP and MC, within a pulse", 0, 340)
sheet.mos("nfet", "MFB", 3200, 400, 0.42, 0.15, 1, "irg", "wakeb", "vg", "vss")
sheet.text("MFB shorts R_f while wakeb is high, so vg follows irg as soon as csa is back", 3260, 370)
for index in range(2):
    sheet.cap(f"CFLT{index + 1}", 300 + 120 * index, 550, 22.2, 22.2, "vg", "vss")
sheet.text("CFLT: 2 pF on vg, 2 x 1 pF with bottom plates on vss. With R_f it keeps vg from following csa within the "
           "pulse under leakage. irg has no capacitor of its own, so the replica loop settles within the wake window", 30, 500)

# WAKE SWITCH
sheet.mos("pfet", "MWK", 0, 800, 0.42, 0.5, 1, "wakemid", "wake", "in", "csa", model="pfet_01v8_lvt")
sheet.text("MWK closes in to csa through RWK until wake has ramped up; lvt with its body on csa, so it stays on with in at 0.8 V (ss_cold)", 60, 770)
nodes = ["wakemid"] + [f"wakeres{index}" for index in range(1, WAKE_PIECES)] + ["csa"]
for index in range(WAKE_PIECES):
    sheet.res(f"RWK{index + 1}", 300 + 120 * index, 800, 90, nodes[index], nodes[index + 1], "vss")
sheet.text("RWK: 20 x L90, 2 MOhm: in slews to its level within about 3 us, and with MR off the loop keeps 78 deg at ff_hot (DR3)", 300, 740)

sheet.mos("pfet", "MWS", 2600, 800, 0.42, 0.5, 1, "well", "wake", "csa", "csa", model="pfet_01v8_lvt")
sheet.text("MWS ties the MR well to csa until wake has ramped up, so the charge that vg's rise couples through "
           "MR's gate into the well goes to csa and not to in", 2660, 770)
sheet.text("MWK and MWS sit in a well of their own on csa. With their bodies on the MR well, the gate-to-body charge of "
           "the wake ramp (about 2 fC after they open) reached in through MWT", 2660, 700)

# WAKE RAMP
stack = ["vdd"] + [f"ramp{index}" for index in range(1, RAMP_UNITS)] + ["wake"]
for index in range(RAMP_UNITS):
    sheet.mos("pfet", f"MWC{index + 1}", 120 * index, 1400, 0.42, 20, 1, stack[index + 1], "pd", stack[index], "vdd")
sheet.text("MWC: 4 x W0.42 L20 in series charge CWK (1 pF) at about 0.13 uA, so wake reaches vdd within about 20 us after fast falls", 0, 1340)
sheet.mos("nfet", "MWD", 600, 1400, 0.42, 0.15, 1, "wake", "fast", "vss", "vss")
sheet.text("MWD holds wake low until fast falls", 660, 1370)
sheet.cap("CWK", 800, 1400, 22.2, 22.2, "wake", "vss")
sheet.mos("pfet", "MWI", 1100, 1400, 0.42, 4, 1, "wakeb", "wake", "vdd", "vdd")
sheet.mos("nfet", "MWJ", 1100, 1550, 0.42, 4, 1, "wakeb", "wake", "vss", "vss")
sheet.text("MWI MWJ: weak long inverter, so its crowbar current while wake crosses mid-rail stays small", 1160, 1370)
sheet.write("gaspar_reset", "draw_amp_reset.py")
symbol("gaspar_reset", RESET_PORTS)
