"""Block simulations that give the model its parameters, and the transistor pulse of the whole channel."""

import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHANNEL = os.path.join(ROOT, "netlist", "gaspar.spice")
CONTROLS = os.path.join(ROOT, "bench", "fixture", "controls.spice")
FIXTURE = os.path.join(ROOT, "bench", "fixture", "channel.spice")
PULSE = os.path.join(ROOT, "bench", "pulse.spice")
NOISE = os.path.join(ROOT, "bench", "noise.spice")

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# Steps put on the block copies
SMALL_STEP = -0.02          # V on csa, about one MIP
LARGE_STEP = -0.6           # V on csa, about 20 MIP
SHAPER_STEP = -0.01         # V on csa
STEP_TIME = 2e-6
SWEEP_LOW = -0.15           # in - csa range of the MR sweeps, V
SWEEP_HIGH = 0.9
SWEEP_STEP = 0.01
GATE_SHIFTS = [0.05, 0.0, -0.01, -0.03, -0.1, -0.2, -0.35, -0.6]   # vg about its level in the MR sweeps, V
SENSE_GAIN = 1e9            # V/A of the reset's noise-current sense
SINK_KNEE = 0.05            # V, compliance of the bench's Ir sinks
SWING_OFFSETS = [-0.9, -0.8, -0.7, -0.6, -0.5, -0.4, -0.2, 0.0, 0.2]


class SimulationError(RuntimeError):
    """A block simulation failed or printed no figure."""


def logical_lines(path):
    """Lines of a SPICE file with '+' continuations joined and comments dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.rstrip("\n")
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:].strip()
            elif text.strip() and not text.lstrip().startswith("*"):
                lines.append(text.split("$")[0].rstrip() if " $" in text else text.rstrip())
    return lines


def channel_body(path=CHANNEL):
    """Ports and element lines of the subcircuit gaspar."""
    ports, body, inside = None, [], False
    for line in logical_lines(path):
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1].lower() == "gaspar":
            ports, inside = [field.lower() for field in fields[2:]], True
        elif fields[0].lower().startswith(".ends") and inside:
            break
        elif inside:
            body.append(line)
    if ports is None:
        raise SimulationError(f"no subcircuit gaspar in {path}")
    return ports, body


def instance(body, cell):
    """Name and nets of the one instance of cell in the channel body."""
    found = [line.split() for line in body if line.split()[-1].lower() == cell]
    if len(found) != 1:
        raise SimulationError(f"expected one instance of {cell} in the channel, found {len(found)}")
    return found[0][0], [net.lower() for net in found[0][1:-1]]


def wire_loads(body):
    """{net: capacitance} of the channel's wire loads to vss."""
    loads = {}
    for line in body:
        fields = line.split()
        if fields[0].lower().startswith("c") and len(fields) >= 4 and fields[2].lower() == "vss":
            loads[fields[1].lower()] = fields[3]
    return loads


def copy(body, cells, suffix, renamed):
    """Instances of cells on the channel's nets, the nets in renamed given their own copies and wire loads."""
    lines = []
    for cell in cells:
        name, nets = instance(body, cell)
        for net in renamed:
            if net not in nets and not any(net in instance(body, other)[1] for other in cells):
                raise SimulationError(f"{cell} has no net {net} in the channel")
        new = [f"{net}_{suffix}" if net in renamed else net for net in nets]
        lines.append(f"{name}_{suffix} {' '.join(new)} {cell}")
    loads = wire_loads(body)
    lines += [f"cw_{net}_{suffix} {net}_{suffix} vss {loads[net]}" for net in renamed if net in loads]
    return lines


def preamble(header, netlists, vdd, title):
    paths = [os.path.abspath(path) for path in [header, *netlists]]
    return [title, *[f".include {path}" for path in paths], f".param vdd={vdd}"]


def trim_controls():
    """bench/fixture/controls.spice with each trim resistor fed from a source of its level, which
    alter can move (vtrim0 to vtrim3)."""
    lines, found = [], 0
    with open(CONTROLS) as handle:
        for line in handle.read().splitlines():
            fields = line.split()
            if fields and re.fullmatch(r"rtrim\d", fields[0].lower()):
                bit = fields[0][-1]
                supply = next(net for net in fields[1:3] if not net.lower().startswith("trim"))
                level = "{vdd}" if supply != "0" else "0"
                lines += [f"vtrim{bit} trim{bit}_drive 0 DC {level}", f"{fields[0]} trim{bit}_drive trim{bit} {fields[3]}"]
                found += 1
            else:
                lines.append(line)
    if found != 4:
        raise SimulationError(f"expected four trim resistors in {CONTROLS}, found {found}")
    return lines


def biased(body, ir_level=None, trims=False):
    """Supplies, reference, power-down low, trim 1000b and the channel's bias block with its wire loads.

    ir_level holds the bias block's ir line at a voltage, for decks with no reset on it. With trims,
    the trim bits come from sources that alter can move.
    """
    name, nets = instance(body, "gaspar_bias")
    loads = wire_loads(body)
    lines = [
        "* SUPPLIES, REFERENCE, TRIM AND POWER-DOWN LOW",
        "vchannel vdd 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "vground vss 0 0",
        "iset nref 0 5u",
        "rpd 0 pd 1k",
        *(trim_controls() if trims else [f".include {CONTROLS}"]),
        "* BIAS",
        f"{name} {' '.join(nets)} gaspar_bias",
    ]
    lines += [f"cw_{net} {net} vss {loads[net]}" for net in dict.fromkeys(nets) if net in loads and net != "ir"]
    if ir_level is not None:
        lines.append(f"vir_hold ir 0 DC {ir_level}")
    return lines


def levels_control(names):
    return [f"echo \"figure {name}_v = $&v({name})\"" for name in names]


def fixture(sensor=None):
    """The channel fixture, with the sensor capacitance replaced when given."""
    with open(FIXTURE) as handle:
        lines = handle.read().splitlines()
    if sensor is not None:
        lines = [re.sub(r"^(csensor\s+\S+\s+\S+\s+)\S+", rf"\g<1>{sensor}", line, flags=re.IGNORECASE)
                 for line in lines]
        if not any(line.lower().startswith("csensor") for line in lines):
            raise SimulationError(f"no csensor in {FIXTURE}")
    return lines


def stimulus(path, scale=1.0):
    """Element lines of a channel bench, without its includes and control, the pulse scaled in charge."""
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines()[1:]:
            if line.lower().startswith(".control"):
                break
            if line.lower().startswith((".include", ".end")):
                continue
            if line.lower().startswith("isignal"):
                match = re.search(r"PULSE\(\s*0\s+(\S+?)u\s", line, re.IGNORECASE)
                if not match:
                    raise SimulationError(f"no pulse amplitude in {path}: {line}")
                amplitude = float(match.group(1)) * scale
                line = line[:match.start(1)] + f"{amplitude:.6g}" + line[match.end(1):]
            lines.append(line)
    if not any(line.lower().startswith("isignal") for line in lines):
        raise SimulationError(f"no isignal in {path}")
    return lines


def control(path):
    """The .control section of a bench deck."""
    with open(path) as handle:
        text = handle.read()
    start, end = text.lower().find(".control"), text.lower().find(".endc")
    if start < 0 or end < 0:
        raise SimulationError(f"no control section in {path}")
    return text[start:end + len(".endc")].splitlines()


def pulse_deck(header, netlists, vdd, scale=1.0, stop=8e-6, sensor=None, step=4e-9):
    """The whole channel with bench/pulse.spice's stimulus, the pulse scaled in charge."""
    lines = preamble(header, netlists, vdd, "* Gaspar model: transistor pulse of the whole channel")
    lines += [f".include {CHANNEL}", f".include {CONTROLS}", *fixture(sensor), *stimulus(PULSE, scale)]
    ports, body = channel_body()
    nets = ["in", "out", "csa"] + instance(body, "gaspar_reset")[1] + instance(body, "gaspar_bias")[1]
    lines += [".control", "op"]
    for net in dict.fromkeys(nets):
        if net in ("vss", "0"):
            continue
        probe = net if net in ports else f"xdut.{net}"
        lines.append(f"echo \"figure {net}_v = $&v({probe})\"")
    lines += [f"tran 1n {stop} 0 {step}", "write pulse.raw v(out) v(in) v(xdut.csa) v(xdut.vg)", ".endc", ".end"]
    return lines


def noise_deck(header, netlists, vdd, sensor=None):
    """bench/noise.spice as it stands, with the sensor capacitance replaced when given."""
    lines = preamble(header, netlists, vdd, "* Gaspar model: transistor noise of the whole channel")
    lines += [f".include {CHANNEL}", f".include {CONTROLS}", *fixture(sensor), *stimulus(NOISE), *control(NOISE)]
    return lines + [".end"]


def amp_deck(header, netlists, vdd, levels):
    """Two copies of the amplifier on the bias block: open loop, and with its output shorted."""
    _, body = channel_body()
    lines = preamble(header, netlists, vdd, "* Gaspar model: amplifier open loop and shorted")
    lines += biased(body, levels["ir"])
    lines += [
        "* OPEN LOOP, DC LOOP THROUGH A BENCH INDUCTOR WITH AN OFFSET",
        *copy(body, ["gaspar_amp"], "a", ["in", "csa"]),
        "vofs_a csa_a ofs_a 0",
        "lfb_a ofs_a in_a 1G",
        "cdrive_a drive_a in_a 1",
        "vdrive_a drive_a 0 DC 0 AC 1",
        "* OUTPUT SHORTED FOR AC",
        *copy(body, ["gaspar_amp"], "b", ["in", "csa"]),
        "lfb_b csa_b in_b 1G",
        "cdrive_b drive_b in_b 1",
        "vdrive_b drive_b 0 DC 0 AC 1",
        "vshort_b csa_b short_b 0",
        "cshort_b short_b 0 1",
        ".control",
        "op",
        "echo \"figure amp_in_v = $&v(in_a)\"",
        "ac dec 20 10 1g",
        "write amp_ac.raw v(csa_a) v(in_a) i(vshort_b) i(vdrive_b) v(in_b)",
        "noise v(csa_a) vdrive_a dec 20 1 1g",
        "setplot noise1",
        "write amp_noise.raw inoise_spectrum",
    ]
    for offset in SWING_OFFSETS:
        lines += [f"alter vofs_a dc = {offset}", "op", "set swing_level = $&v(csa_a)",
                  "ac lin 1 1k 1k", "let swing_gain = mag(v(csa_a)/v(in_a))",
                  "echo \"swing $swing_level $&swing_gain\""]
    return lines + [".endc", ".end"]


def reset_deck(header, netlists, vdd, levels):
    """Copies of the reset with in and csa held at the channel's levels: small signal and steps on csa.

    The copy with the large step sits on the bias block's own Ir sink, which it may drive to compliance.
    The others have bench sinks of the same current.
    """
    _, body = channel_body()
    lines = preamble(header, netlists, vdd, "* Gaspar model: reset copies at the channel's levels")
    lines += biased(body)
    held = ["in", "csa", "vg", "ir"]
    sink = "I = {ir}*(1 - exp(-max(v(ir_{suffix}), 0)/{knee}))"
    lines += [
        "* SMALL SIGNAL",
        *copy(body, ["gaspar_reset"], "r", held),
        f"vin_r in_r 0 DC {levels['in']} AC 1",
        f"vcsa_r csa_r 0 DC {levels['csa']}",
        "bir_r ir_r 0 " + sink.format(ir=levels["ir_current"], suffix="r", knee=SINK_KNEE),
        "* Its noise current into in, sensed at 1 V per nA.",
        f"hsense_r sense_r 0 vin_r {SENSE_GAIN:g}",
        *copy(body, ["gaspar_reset"], "q", held),
        f"vin_q in_q 0 DC {levels['in']}",
        f"vcsa_q csa_q 0 DC {levels['csa']} AC 1",
        "bir_q ir_q 0 " + sink.format(ir=levels["ir_current"], suffix="q", knee=SINK_KNEE),
        "* SMALL AND LARGE STEP ON CSA",
    ]
    for suffix, step in (("s", SMALL_STEP), ("l", LARGE_STEP)):
        lines += [
            *copy(body, ["gaspar_reset"], suffix, held),
            f"vin_{suffix} in_{suffix} 0 DC {levels['in']}",
            f"vcsa_{suffix} base_{suffix} 0 DC {levels['csa']}",
            f"vstep_{suffix} csa_{suffix} base_{suffix} PWL(0 0 {STEP_TIME} 0 {STEP_TIME + 10e-9} {step})",
        ]
    lines += [
        "bir_s ir_s 0 " + sink.format(ir=levels["ir_current"], suffix="s", knee=SINK_KNEE),
        "vir_l ir_l ir 0",
        ".control",
        "op",
        "echo \"figure reset_vg_v = $&v(vg_r)\"",
        "echo \"figure reset_ir_a = $&i(vir_l)\"",
        "ac dec 20 10 1g",
        "write reset_ac.raw i(vin_r) i(vcsa_r) i(vcsa_q)",
        "noise v(sense_r) vin_r dec 20 1 1g",
        "setplot noise1",
        "write reset_noise.raw onoise_spectrum",
        "tran 10n 40u 0 50n",
        "write reset_tran.raw v(vg_s) v(vg_l) v(csa_s) v(csa_l)",
        ".endc", ".end",
    ]
    return lines


def mr_deck(header, netlists, vdd, levels, vg):
    """A reset copy with vg held: its current from in against in - csa at vg and at steps below and above it,
    with the current of each junction on in whose body is elsewhere, so that the model can tell MR's
    channel from those junctions.

    A deck of its own, because a DC sweep with other copies beside it needs gmin stepping at every point.
    """
    from gaspar import junctions

    _, body = channel_body()
    name, nets = instance(body, "gaspar_reset")
    found = [device for path in netlists for device in junctions.devices(path, ["gaspar_reset"])]
    probes = [vector for device, terminal in junctions.input_junctions(found)
              for vector in junctions.probes(device, f"{name}_v".lower(), terminal)]
    named = {net for device in found for net in (device.drain, device.source, device.body)}
    lines = preamble(header, netlists, vdd, "* Gaspar model: MR's I-V with vg held")
    lines += [junctions.GMIN_OPTION, "* SUPPLIES AND BIAS LINES", "vchannel vdd 0 {vdd}", "vground vss 0 0", "vpd pd 0 0"]
    # The servo's hold and sink ports share one net, so each net gets one source.
    lines += [f"v{net} {net} 0 DC {levels[net]}" for net in dict.fromkeys(nets)
              if net not in ("in", "csa", "vg", "ir", "vdd", "vss", "pd")]
    low, high = levels["in"] - SWEEP_HIGH, levels["in"] - SWEEP_LOW
    lines += [
        *copy(body, ["gaspar_reset"], "v", ["in", "csa", "vg", "ir"]),
        f"vin_v in_v 0 DC {levels['in']}",
        f"vcsa_v csa_v 0 DC {levels['csa']}",
        f"vvg_v vg_v 0 DC {vg}",
        f"vir_v ir_v 0 DC {levels['ir']}",
        ".control",
        *(f"echo \"missing net {net}\"" for net in sorted(junctions.INPUT_NETS - named)),
        "save v(csa_v) i(vin_v)",
        *(f"save {probe}" for probe in dict.fromkeys(probes)),
    ]
    for index, shift in enumerate(GATE_SHIFTS):
        lines += [f"alter vvg_v dc = {vg + shift:.6f}", f"dc vcsa_v {low:.6f} {high:.6f} {SWEEP_STEP}",
                  f"write mr_{index}.raw"]
    return lines + [".endc", ".end"]


def shaper_deck(header, netlists, vdd, levels):
    """The shaper and buffer on the bias block, csa driven by a step: step response, input admittance,
    noise, and the baseline at out at each trim code."""
    _, body = channel_body()
    lines = preamble(header, netlists, vdd, "* Gaspar model: shaper and buffer from a csa step")
    lines += biased(body, levels["ir"], trims=True)
    lines += [
        *copy(body, ["gaspar_shaper", "gaspar_buffer"], "h", ["csa", "sh", "out"]),
        "cload_h out_h 0 1p",
        f"vcsa_h base_h 0 DC {levels['csa']} AC 1",
        f"vstep_h csa_h base_h PWL(0 0 {STEP_TIME} 0 {STEP_TIME + 1e-9} {SHAPER_STEP})",
        ".control",
        "op",
        "echo \"figure shaper_out_v = $&v(out_h)\"",
        "echo \"figure shaper_sh_v = $&v(sh_h)\"",
        "let ir_current = -i(vir_hold)",
        "echo \"figure ir_current_a = $&ir_current\"",
        "ac dec 20 10 1g",
        "write shaper_ac.raw i(vcsa_h) v(sh_h) v(out_h)",
        "noise v(out_h) vcsa_h dec 20 1 1g",
        "setplot noise1",
        "write shaper_noise.raw onoise_spectrum",
        "tran 1n 40u 0 10n",
        "write shaper_tran.raw v(csa_h) v(sh_h) v(out_h) i(vcsa_h)",
    ]
    for code in range(16):
        lines += [f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        lines += ["op", f"echo \"baseline {code} $&v(out_h)\""]
    return lines + [".endc", ".end"]


def run(lines, folder, name, timeout=600):
    """Run a deck in batch in folder; its log, or SimulationError."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")
    deck = os.path.join(folder, f"{name}.spice")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    log = os.path.join(folder, f"{name}.log")
    ngspice = shutil.which("ngspice") or "ngspice"
    with open(log, "w") as handle:
        status = subprocess.run([ngspice, "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                timeout=timeout, check=False).returncode
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "singular matrix" in line.lower()
              or "timestep too small" in line.lower() or "no convergence" in line.lower()]
    if status != 0 or errors:
        raise SimulationError(f"{name}: ngspice exited with {status}; " + "; ".join(errors[:5]) + f" (see {log})")
    return text


def figures(text):
    """{name: value} of the 'figure name = value' lines of a log."""
    found = {}
    for match in re.finditer(r"^figure (\w+) = (\S+)", text, re.MULTILINE):
        found[match.group(1)] = float(match.group(2))
    return found
