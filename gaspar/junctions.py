"""Charge through the junctions of the transistors on the signal path over the charge range and in power-down."""

import argparse
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from gaspar import blocks

MIP_COULOMB = 4000 * 1.602176634e-19
CHARGES_MIP = [5, 10, 20]
LEAKAGES_NA = [0, 1]
POWER_DOWN_MIPS = 20
POWER_DOWN_LEAKAGE_NA = 1
SIGNAL_CELLS = ["gaspar_amp", "gaspar_reset", "gaspar_shaper", "gaspar_buffer"]
CHARGE_TIME = 2e-6
WINDOW = 40e-6              # s after the charge, long enough for csa to come back
INPUT_NETS = {"in"}
CONTROL_NETS = {"pd", "pdb", "fast", "wake", "wakeb", "settle", "settleb"}   # gates of the switches
KIT_FET = re.compile(r"sky130_fd_pr__[np]fet\w*")

# ngspice puts gmin across every junction and counts it in the junction's current. The decks
# set it to its default, so that it can be taken off again.
GMIN = 1e-12
GMIN_OPTION = f".options gmin={GMIN:g}"


@dataclass
class Device:
    cell: str
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str


def devices(path, cells=None):
    """Transistors of the subcircuits in a cell netlist, schematic or extracted."""
    found, cell = [], None
    for line in blocks.logical_lines(path):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            cell = fields[1].lower()
        elif head.startswith(".ends"):
            cell = None
        elif cell and head.startswith("x") and len(fields) > 5 and KIT_FET.fullmatch(fields[5].lower()):
            if cells is None or cell in cells:
                found.append(Device(cell, head, *(field.lower() for field in fields[1:6])))
    return found


def junctions(device):
    """(terminal, net) of the drain and source junctions, each against the body."""
    return [("d", device.drain), ("s", device.source)]


def input_junctions(found):
    """(device, terminal) of every junction on in whose body is elsewhere, so that its forward current
    leaves the input side."""
    return [(device, terminal) for device in found for terminal, net in junctions(device)
            if net in INPUT_NETS and device.body not in INPUT_NETS]


def missing_controls(found):
    """Control nets that no transistor has on its gate."""
    return CONTROL_NETS - {device.gate for device in found}


def probes(device, path, terminal):
    """Vectors of one junction, for the device under instance path: its current, vbs and vds.

    The kit wraps each transistor in a subcircuit whose model instance is 'm' and the model's name.
    The device reports them with the sign of an nfet, so forward bias and forward current are
    positive for nfets and pfets alike."""
    base = f"@m.{path}.{device.name}.m{device.model}"
    return [f"{base}[ib{terminal}]", f"{base}[vbs]", f"{base}[vds]"]


def outward(model):
    """Sign that turns a forward junction current into current out of its diffusion: a pfet's p+
    conducts into its body, a nfet's n+ takes current from it."""
    return -1.0 if "nfet" in model.lower() else 1.0


def lookup(plot, name):
    """A device vector of a raw file, under the name that ngspice wrote it with."""
    for candidate in (name, f"i({name})", f"v({name})"):
        if candidate.lower() in plot.data:
            return np.asarray(plot.data[candidate.lower()]).real
    raise KeyError(f"{name} is not in plot '{plot.name}'")


def conduction(plot, device, path, terminal):
    """Forward current of one junction through time or a sweep, without the simulator's gmin."""
    current, vbs, vds = (lookup(plot, name) for name in probes(device, path, terminal))
    return current - GMIN * (vbs if terminal == "s" else vbs - vds)


def recorded_outflow(plot):
    """Current out of the diffusions of every junction whose current a plot holds, without gmin."""
    total = 0.0
    for name in plot.data:
        match = re.search(r"(@m\.[^\[\]]+)\[ib([ds])\]", name)
        if match:
            base, terminal = match.groups()
            vbs, vds = lookup(plot, f"{base}[vbs]"), lookup(plot, f"{base}[vds]")
            forward = np.asarray(plot.data[name]).real - GMIN * (vbs if terminal == "s" else vbs - vds)
            total = total + outward(base) * forward
    return total


def instance_paths(cells):
    """Instance path of each leaf in the fixture's channel (xdut)."""
    _, body = blocks.channel_body()
    return {cell: f"xdut.{blocks.instance(body, cell)[0].lower()}" for cell in cells}


def runs():
    """(name, MIP, leakage in nA, power-down) of each transient: the charge range at each leakage, and
    the largest charge in power-down."""
    found = [(f"{mips}mip_{leakage}na", mips, leakage, False) for leakage in LEAKAGES_NA for mips in CHARGES_MIP]
    return found + [("powerdown", POWER_DOWN_MIPS, POWER_DOWN_LEAKAGE_NA, True)]


def deck(header, netlists, vdd, saved):
    """The whole channel with each charge of runs(), the junction vectors saved."""
    lines = blocks.preamble(header, netlists, vdd, "* Gaspar junctions: every junction of the signal path over the charge range")
    lines += [GMIN_OPTION, f".include {blocks.CHANNEL}", f".include {blocks.CONTROLS}", *blocks.fixture(),
              "vchannel vdd 0 {vdd}", "vbench vdd_bench 0 {vdd}", "iset nref 0 5u",
              "vpd pd_drive 0 DC 0", "rpd pd_drive pd 1k",
              "ileak 0 in DC 0",
              f"isignal 0 in PULSE(0 1 {CHARGE_TIME:g} 20p 20p 80p 1)",
              ".control"]
    lines += ["save v(in) v(xdut.csa)", *(f"save {vector}" for vector in saved)]
    for name, mips, leakage, power_down in runs():
        amplitude = mips * MIP_COULOMB / 100e-12
        lines += [f"alter ileak dc = {leakage * 1e-9:g}",
                  f"alter vpd dc = {vdd if power_down else 0:g}",
                  f"alter @isignal[pulse] = [ 0 {amplitude:.6g} {CHARGE_TIME:g} 20p 20p 80p 1 ]",
                  f"tran 4n {CHARGE_TIME + WINDOW:g} 0 20n",
                  f"write junctions_{name}.raw",
                  "destroy all"]
    return lines + [".endc", ".end"]


def charge(time, current):
    """Charge (C) that a junction passes after the charge arrives, beyond its current at rest."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    rest = (time > CHARGE_TIME - 0.5e-6) & (time < CHARGE_TIME)
    after = time >= CHARGE_TIME
    if rest.sum() < 3 or after.sum() < 100:
        raise ValueError("the junction record is too short")
    return float(np.trapezoid(np.abs(current[after] - np.mean(current[rest])), time[after]))


def main(argv=None):
    from gaspar import rawfile

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("no header or cell netlist (set SIGNOFF_HEADER and SIGNOFF_NETLIST)")

    try:
        paths = instance_paths(SIGNAL_CELLS)
        found = devices(args.netlist, SIGNAL_CELLS)
        if not found:
            raise ValueError(f"no transistors of {', '.join(SIGNAL_CELLS)} in {args.netlist}")
        missing = missing_controls(found)
        if missing:
            raise ValueError(f"no gate on {', '.join(sorted(missing))}, so the switches can't be told; "
                             "an extracted cell keeps the schematic's net names only where LVS matches")

        # junctions from one net into one body form a group
        groups = {}
        for device in found:
            for terminal, net in junctions(device):
                groups.setdefault((device.cell, net, device.body), []).append((device, terminal))
        switches = {key for key, members in groups.items()
                    if any(device.gate in CONTROL_NETS for device, _ in members)}
        saved = dict.fromkeys(vector for device in found for terminal in "ds"
                              for vector in probes(device, paths[device.cell], terminal))
        blocks.run(deck(args.header, [args.netlist], args.vdd, saved), args.folder, "junctions")

        figures = {}
        for name, mips, leakage, power_down in runs():
            signal = mips * MIP_COULOMB
            record = rawfile.read_plot(os.path.join(args.folder, f"junctions_{name}.raw"))
            time = record.scale.real
            totals = {key: 100 * sum(charge(time, conduction(record, device, paths[device.cell], terminal))
                                     for device, terminal in members) / signal
                      for key, members in groups.items()}
            ranked = sorted(totals, key=lambda key: -totals[key])
            label = "pd" if power_down else f"{leakage}na"
            for figure, value in ((f"junction_{label}_pct", totals[ranked[0]]),
                                  (f"switch_{label}_pct", max(totals[key] for key in switches))):
                figures[figure] = max(figures.get(figure, value), value)
            state = f"{mips} MIP, {leakage} nA{' in power-down' if power_down else ''}"
            print(f"note: at {state}, in from {record['v(in)'].real[0]:.3f} to {record['v(in)'].real.max():.3f} V, "
                  f"csa from {record['v(xdut.csa)'].real[0]:.3f} down to {record['v(xdut.csa)'].real.min():.3f} V")
            for key in [key for key in ranked if key in switches][:2] + [key for key in ranked if key not in switches][:2]:
                cell, net, body = key
                names = [device.name for device, _ in groups[key]]
                print(f"note: at {state}, {totals[key]:.3g} % of {signal * 1e15:.2f} fC through the junctions "
                      f"on {net} in bodies on {body} ({cell}: {', '.join(names[:3])}"
                      f"{f' and {len(names) - 3} more' if len(names) > 3 else ''})")
    except Exception as error:          # any failed run or unreadable record fails the bench
        print(f"junction bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"note: {len(found)} transistors of {', '.join(SIGNAL_CELLS)} in {len(groups)} junction groups, "
          f"{len(switches)} of them with a switch (gate on {', '.join(sorted(CONTROL_NETS))})")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
