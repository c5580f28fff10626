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
               ("pdb", "in"), ("fast", "in"), ("vbp", "in"), ("hold", "out"), ("sink", "in"), ("vdd", "inout"),
               ("vss", "inout")]
UNITS = 20
CASCODES = 77
REPLICAS = 18
ZERO_PIECES = 25
PIECES = 50
WAKE_PIECES = 20
RAMP_UNITS = 4
UNIT_W = 0.84
UNIT_L = 2
sheet = Sheet(RESET_PORTS)
sheet.cap("CF", 0, -400, 3.01, 3.01, "in", "csa")
sheet.text("CF 20 fF, bottom plate (c1, metal3) on csa", 30, -430)
chain = ["in"] + [f"series{index}" for index in range(1, UNITS)] + ["csa"]
for index in range(UNITS):
    sheet.mos("pfet", f"MR{index + 1}", 120 * index, -200, UNIT_W, UNIT_L, 1, chain[index + 1], "vg", chain[index], "vdd",
              model="pfet_01v8_lvt")
sheet.text(f"MR: {UNITS} lvt units W{UNIT_W} L{UNIT_L} in series, RF = 400 UT / Ir. The unit is shared with MREP, MC and MQ. "
           "W0.84 L2 rather than W0.42 halves the narrow-width spread of the replica ratio and keeps DIBL small", 0, -260)
sheet.text("MR and MREP share one n-well on vdd. A well that followed in drew its charge from in for hundreds of us "
           "after wake, as vg settled, and the leakage servo took that current for leakage", 0, -290)
for index in range(REPLICAS):
    sheet.mos("pfet", f"MREP{index + 1}", 120 * index, 0, UNIT_W, UNIT_L, 1, "replica_drain", "irg", "replica", "vdd",
              model="pfet_01v8_lvt")
sheet.text("MREP: units of MR in parallel, gate on irg, body on vdd as MR's, so both see the same back bias with their "
           "sources at in and csa", 0, -60)
for index in range(CASCODES):
    sheet.mos("pfet", f"MC{index + 1}", 120 * (index % 25), 1000 + 120 * (index // 25), UNIT_W, UNIT_L, 1, "ir", "irg",
              "replica_drain", "vdd", model="pfet_01v8_lvt")
sheet.text(f"MC: {CASCODES} more units, body on vdd as MREP, hold MREP near 2 UT of Vds. Their drains sit on ir, one level "
           "shift below their gates, so they keep about 9 UT of Vds at ff_hot. With their body on csa, MC and MREP saw "
           f"different back bias and RF moved 60 points over the corners. {REPLICAS} replicas centre RF between ss_cold and ff_hot", 0, 940)
sheet.mos("pfet", "MSW", 0, 200, 4, 1, 1, "replica", "pd", "csa", "csa", model="pfet_01v8_lvt")
sheet.text("MSW opens with pd high (DR1); lvt with body on csa, so its drop stays near 0.1 mV with csa at 0.8 V (ss_cold)", 60, 170)
sheet.mos("nfet", "MPD", 400, 200, 0.42, 2, 1, "vg", "pd", "vss", "vss")
sheet.text("MPD: long L, so its leakage through R_f stays far below Ir", 460, 170)
sheet.mos("pfet", "MPU", 800, 200, 1, 0.5, 1, "csa", "pdb", "vdd", "vdd")
sheet.text("MPU pulls csa to vdd in power-down", 860, 170)

# LEVEL SHIFT
sheet.mos("pfet", "MLX", 0, 1500, 1, 0.5, 1, "tail", "pd", "vdd", "vdd")
sheet.mos("pfet", "MLS", 0, 1650, 4.2, 8, 1, "shift", "vbp", "tail", "vdd")
sheet.text("MLS: about 2 uA from vbp (half a vbp unit's W/L), so irg moves CFLT and the replica gates at up to 0.6 V/us. "
           "At 1 uA, irg overshot to 1.2 V when the Ir boost ended and came back only at 10 nA, 40 us later. "
           "MLX cuts it in power-down only. A shift started at the end of the wake window overshot irg by 0.25 V", 60, 1620)
sheet.mos("pfet", "MLA", 300, 1800, 1, 2, 1, "shiftn", "ir", "shift", "shift", model="pfet_01v8_lvt")
sheet.mos("pfet", "MLB", 600, 1800, 36, 2, 9, "irg", "irg", "shift", "vdd", model="pfet_01v8_lvt")
sheet.text("MLA and MLB carry equal currents through the mirror MLN1 MLN2, and irg sits above ir by their difference "
           "in Vsg: 0.10 V at ss_cold, 0.15 V at tt and 0.21 V at ff_hot. MLA (W1 L2, in a well on its source) is "
           "near strong inversion and MLB (W/L 18) in weak inversion", 300, 1740)
sheet.text("MLB's body is on vdd. Its back bias, and so its Vsg, is largest where irg is low (ss_cold, or csa pulled "
           "down by leakage), which makes the shift small there and large at ff_hot, where MC needs it. "
           "A shift near 0.2 V at every corner left the ir sink without compliance at ss_cold with 1 nA", 300, 1700)
sheet.mos("nfet", "MLN1", 300, 2000, 4, 2, 1, "shiftn", "shiftn", "vss", "vss", model="nfet_01v8_lvt")
sheet.mos("nfet", "MLN2", 600, 2000, 4, 2, 1, "irg", "shiftn", "vss", "vss", model="nfet_01v8_lvt")
sheet.text("MLN1 MLN2: lvt, for a low shiftn, which leaves MLA its Vsd when ir nears vss under leakage at ss_cold", 300, 2050)
sheet.mos("nfet", "MLD", 900, 1800, 0.42, 0.15, 1, "ir", "pd", "irg", "vss")
sheet.text("MLD holds ir with irg at vss in power-down, so the loop starts from the same state at every wake", 960, 1770)
sheet.cap("CIRD", 1200, 1800, 6, 6, "ir", "vss")
sheet.text("CIRD 0.08 pF on ir damps the loop through the shift. ir carries only Ir once the boost ends, so CIRD and "
           "MLA's gate are kept small: with 0.3 pF and MLA W4 L8, ir took 20 us to come back after irg overshot at ff_hot", 1230, 1770)

nodes = ["irg"] + [f"filter{index}" for index in range(1, PIECES)] + ["vg"]
for index in range(PIECES):
    x = 120 * index if index < 25 else 3400 + 120 * (index - 25)
    sheet.res(f"RFLT{index + 1}", x, 400, 90, nodes[index], nodes[index + 1], "vss")
sheet.text("R_f: 50 x L90, 5 MOhm (DR2). With 2 pF on vg it keeps vg from following irg, and irg from following csa through the gates of MREP and MC, within a pulse", 0, 340)
sheet.mos("nfet", "MFB", 3200, 400, 0.42, 0.15, 1, "irg", "settleb", "vg", "vss")
sheet.text("MFB shorts R_f until the servo window closes, so vg has settled before MR is the only path: vg moving 0.1 V puts about 4 fC into in through MR's gate", 3260, 370)
for index in range(2):
    sheet.cap(f"CFLT{index + 1}", 300 + 120 * index, 550, 22.2, 22.2, "vg", "vss")
sheet.text("CFLT: 2 pF on vg, 2 x 1 pF with bottom plates on vss. With R_f it keeps vg from following csa within the "
           "pulse under leakage. irg has no capacitor of its own, so the replica loop settles within the wake window", 30, 500)

# WAKE SWITCH
sheet.mos("pfet", "MWK", 0, 800, 1, 0.5, 1, "wakemid", "wake", "in", "vdd", model="pfet_01v8_lvt")
sheet.text("MWK closes in to csa through RWK until wake has ramped up. Body on vdd, so none of its p+ can be forward-biased "
           "when a large charge pulls csa down (DR28). W1 for 164 kOhm with that back bias at ss_cold (in at 0.80 V), "
           "under a tenth of RWK", 60, 770)
nodes = ["wakemid"] + [f"wakeres{index}" for index in range(1, WAKE_PIECES)] + ["csa"]
for index in range(WAKE_PIECES):
    sheet.res(f"RWK{index + 1}", 300 + 120 * index, 800, 90, nodes[index], nodes[index + 1], "vss")
sheet.text("RWK: 20 x L90, 2 MOhm: in slews to its level within about 3 us, and with MR off the loop keeps 78 deg at ff_hot (DR3)", 300, 740)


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

# LEAKAGE SERVO
sheet.mos("nfet", "MLK", 0, 2400, 0.42, 2, 1, "in", "sink", "vss", "vss")
sheet.text("MLK sinks the DC leakage of in, so MR carries almost none. Narrow, for little junction on in; "
           "it sits in weak inversion up to 10 nA. Its gate sink and the servo output hold are two pins, joined in the channel netlist, so that a bench can open the loop there", 60, 2370)
sheet.mos("pfet", "MXA", 300, 2200, 5, 2, 1, "servo_a", "in", "servo_tail", "vdd", model="pfet_01v8_lvt")
sheet.mos("pfet", "MXB", 600, 2200, 4, 2, 1, "hold", "csa", "servo_tail", "vdd", model="pfet_01v8_lvt")
sheet.text("MXA MXB compare in with csa. A pfet pair, so that hold reaches down to vss. MXA is 1.25 times wider, so "
           "in the slow state csa sits about 7 mV below in at 1 nA, so MR carries a few pA",
           300, 2140)
sheet.mos("nfet", "MXC", 300, 2400, 0.42, 2, 1, "servo_a", "servo_a", "vss", "vss")
sheet.mos("nfet", "MXD", 600, 2400, 0.42, 2, 1, "hold", "servo_a", "vss", "vss")
sheet.text("MXC MXD: small, so the charge that their gates give up as the fast tail fades moves hold by well under "
           "a millivolt", 300, 2470)
sheet.mos("pfet", "MTS", 900, 2000, 0.42, 2, 1, "servo_tail", "slow_ref", "vdd", "vdd")
sheet.text("MTS: one unit on the MQP diode, a quarter of its current, some 10 to 25 pA of tail over the corners. "
           "With CS this sets the slow state near 1 ms at 1 nA", 960, 1970)
sheet.mos("pfet", "MQ", 900, 2800, UNIT_W, UNIT_L, 1, "slow_tap", "irg", "csa", "vdd", model="pfet_01v8_lvt")
sheet.mos("nfet", "MQX", 900, 2950, 0.42, 0.5, 1, "slow_tap", "pdb", "slow_sink", "vss")
for index in range(10):
    sheet.mos("nfet", f"MQD{index + 1}", 1200 + 120 * index, 3100, 0.42, 2, 1, "slow_sink", "slow_sink", "vss", "vss")
sheet.mos("nfet", "MQN", 1500, 2950, 0.42, 2, 1, "slow_ref", "slow_sink", "vss", "vss")
for index in range(4):
    sheet.mos("pfet", f"MQP{index + 1}", 1500 + 120 * index, 2800, 0.42, 2, 1, "slow_ref", "slow_ref", "vdd", "vdd")
sheet.text(f"MQ: one more replica unit in the MR row, Ir / {REPLICAS} from csa, divided by ten in MQD MQN and turned into "
           "the MQP diode. Unit devices, since W2 against W0.42 did not mirror in weak inversion. MQX cuts it in "
           "power-down, where irg is at vss", 960, 2740)
for index in range(2):
    sheet.mos("pfet", f"MBS{index + 1}", 1800, 2000 + 150 * index, 0.42, 8, 1, ["fast_src", "fast_mid"][index], "vbp",
              ["vdd", "fast_src"][index], "vdd")
sheet.mos("pfet", "MTE", 1800, 2300, 0.42, 4, 1, "servo_tail", "settle", "fast_mid", "vdd")
sheet.text("MTE: long, so that its off current stays out of the slow tail. At L0.15 it leaked tens of pA at ff_hot and the "
           "slow state kept 49 deg with 1 nA, extracted", 1860, 2330)
sheet.text("MBS: two W0.42 L8 units off vbp, about 0.1 uA of tail while settle is low. The fast state slews hold at "
           "about 50 mV/us", 1860, 1970)
nodes = ["hold"] + [f"zero{index}" for index in range(1, ZERO_PIECES)] + ["integ"]
for index in range(ZERO_PIECES):
    sheet.res(f"RZ{index + 1}", 2400 + 120 * index, 2400, 90, nodes[index], nodes[index + 1], "vss")
sheet.text(f"RZ: {ZERO_PIECES} x L90, {ZERO_PIECES / 10:g} MOhm. Its zero with CS near 5 us gives the fast state its phase margin once MWK is open; "
           "the slow state drops almost nothing across it", 2400, 2340)
for index in range(2):
    sheet.cap(f"CS{index + 1}", 2400 + 120 * index, 2600, 22.2, 22.2, "integ", "vss")
sheet.text("CS: 2 pF, 2 x 1 pF, bottom plates on vss", 2430, 2570)
sheet.mos("nfet", "MHD", 2700, 2600, 0.42, 2, 1, "hold", "pd", "vss", "vss")
sheet.text("MHD holds hold at vss and empties CS through RZ in power-down, so MLK is off there and every wake starts from the same state", 2760, 2570)

# SERVO SETTLING WINDOW
stack = ["vdd"] + [f"settle{index}" for index in range(1, RAMP_UNITS)] + ["settle"]
for index in range(RAMP_UNITS):
    sheet.mos("pfet", f"MSC{index + 1}", 120 * index, 3300, 0.42, 10, 1, stack[index + 1], "wakeb", stack[index], "vdd")
sheet.text("MSC: four W0.42 L10 units, started when wakeb falls; with CST they keep the servo fast until MWK is open and "
           "end the fast state about 10 us later (tt). At L20 the fast state was still on at the MIP at ss_cold", 0, 3240)
for index in range(2):
    sheet.cap(f"CST{index + 1}", 600 + 120 * index, 3300, 22.2, 22.2, "settle", "vss")
sheet.mos("nfet", "MSD", 900, 3300, 0.42, 0.15, 1, "settle", "pd", "vss", "vss")
sheet.mos("pfet", "MSI", 1100, 3300, 0.42, 4, 1, "settleb", "settle", "vdd", "vdd")
sheet.mos("nfet", "MSJ", 1100, 3450, 0.42, 4, 1, "settleb", "settle", "vss", "vss")
sheet.text("MSI MSJ: weak long inverter, as MWI MWJ", 1160, 3270)
sheet.write("gaspar_reset", "draw_amp_reset.py")
symbol("gaspar_reset", RESET_PORTS)
