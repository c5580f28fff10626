"""Long records of the model: charge sweep, ENC against input capacitance and trim yield."""

import argparse
import glob
import json
import os
import re
import sys

import numpy as np

from gaspar import blocks, model, trim

SWEEP_MIPS = [0.25, 0.5, 1, 1.5, 2, 3, 4, 5, 6, 7.5, 9, 10, 12.5, 15, 17.5, 20]
SPOT_MIPS = [5, 10, 20]
DROPS = [0.3, 0.6]               # V of csa below its level at which the reset's current is recorded
RECOVERY_STOP = 200e-6
RECOVERY_LIMIT = 1e-3            # V, baseline back within 1 mV
SENSORS_PF = [0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0]
SPOT_SENSORS_PF = [0.5, 1.0, 2.0]
DRAWS = 2000
SEED = 20240601
TRIM_LIMIT_MV = 3.0


def environment():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("run through signoff sim: SIGNOFF_HEADER and SIGNOFF_NETLIST are not set")
    return {"header": header, "netlists": [netlist], "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
            "temperature": float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15,
            "corner": os.environ.get("SIGNOFF_CORNER", "tt"), "folder": os.environ.get("SIGNOFF_DIR", ".")}


def characterized(env, sensor=None):
    parameters, notes, levels, pulse = model.characterize(env["header"], env["netlists"], env["vdd"],
                                                          env["temperature"], env["folder"], sensor=sensor)
    return parameters, pulse


def transistor_pulse(env, mips, stop=8e-6, step=4e-9):
    """Peak (V), its time (s) and the record of a transistor pulse of mips MIP."""
    from gaspar import rawfile

    folder = os.path.join(env["folder"], f"pulse_{mips:g}mip_{stop * 1e6:g}us")
    blocks.run(blocks.pulse_deck(env["header"], env["netlists"], env["vdd"], scale=mips, stop=stop, step=step),
               folder, "pulse", timeout=1800)
    record = rawfile.read_plot(os.path.join(folder, "pulse.raw"))
    amplitude, time = model.transistor_peak(record)
    return amplitude, time, record


def save(env, name, result):
    result.update(corner=env["corner"], vdd=env["vdd"], temperature_c=env["temperature"] - 273.15)
    with open(os.path.join(env["folder"], f"{name}.json"), "w") as handle:
        json.dump(result, handle, indent=1)


# CHARGE SWEEP

def charge_sweep():
    env = environment()
    parameters, pulse = characterized(env)
    channel = model.Channel(parameters)
    electrons = [mips * model.MIP_ELECTRONS for mips in SWEEP_MIPS]
    peaks, times = zip(*(channel.peak(charge) for charge in electrons))
    inl = model.integral_nonlinearity(electrons, peaks)
    time, out, _ = channel.pulse(SWEEP_MIPS[-1] * model.MIP_ELECTRONS, stop=RECOVERY_STOP, step=20e-9)
    recovery = model.recovery_time(time, out, 0.0, RECOVERY_LIMIT)

    spots = {1: model.transistor_peak(pulse)}
    for mips in SPOT_MIPS:
        spots[mips] = transistor_pulse(env, mips)[:2]
    _, _, record = transistor_pulse(env, SPOT_MIPS[-1], stop=2e-6 + RECOVERY_STOP, step=20e-9)
    settled = record.scale < 2e-6
    baseline = float(np.mean(record["v(out)"][settled & (record.scale > 1.5e-6)]))
    transistor_recovery = model.recovery_time(record.scale, record["v(out)"] - baseline, 2e-6, RECOVERY_LIMIT)

    save(env, "charge_sweep", {
        "model": {"mips": SWEEP_MIPS, "peak_mv": [-value * 1e3 for value in peaks],
                  "tpeak_us": [value * 1e6 for value in times], "inl_pct": inl, "recovery_us": recovery * 1e6},
        "transistor": {"mips": sorted(spots), "peak_mv": [-spots[key][0] * 1e3 for key in sorted(spots)],
                       "tpeak_us": [spots[key][1] * 1e6 for key in sorted(spots)],
                       "recovery_us": transistor_recovery * 1e6},
        "reset": {"drop_v": DROPS, "mr_pa": [channel.mr_current(drop, 0.0) * 1e12 for drop in DROPS],
                  "junction_pa": [channel.junction_current(drop, 0.0) * 1e12 for drop in DROPS]},
        "amplifier": {"offset_v": parameters.swing_offset, "gain": parameters.swing_gain},
    })
    print(f"model_inl_pct = {inl:.4f}")
    print(f"model_recovery_us = {recovery * 1e6:.2f}")
    print(f"transistor_recovery_us = {transistor_recovery * 1e6:.2f}")
    return 0


# ENC AGAINST INPUT CAPACITANCE

def enc_cin():
    from gaspar import enc

    env = environment()
    parameters, _ = characterized(env)
    rows = []
    for picofarads in SENSORS_PF:
        channel = model.Channel(parameters, sensor=picofarads * 1e-12)
        peak, peak_time = channel.peak(model.MIP_ELECTRONS)
        value, terms, _ = channel.noise(peak, peak_time)
        rows.append({"sensor_pf": picofarads, "enc_e": value, "terms": terms, "mip_mv": -peak * 1e3,
                     "tpeak_us": peak_time * 1e6})
    spots = []
    for picofarads in SPOT_SENSORS_PF:
        folder = os.path.join(env["folder"], f"noise_{picofarads:g}pf")
        blocks.run(blocks.noise_deck(env["header"], env["netlists"], env["vdd"], sensor=f"{picofarads:g}p"),
                   folder, "noise", timeout=1800)
        value, rms, peak = enc.enc(folder)
        spots.append({"sensor_pf": picofarads, "enc_e": value, "rms_uv": rms * 1e6, "mip_mv": -peak.amplitude * 1e3})
    save(env, "enc_cin", {"model": rows, "transistor": spots})
    print(f"model_enc_1pf_e = {rows[SENSORS_PF.index(1.0)]['enc_e']:.2f}")
    print(f"transistor_enc_1pf_e = {spots[SPOT_SENSORS_PF.index(1.0)]['enc_e']:.2f}")
    return 0


# TRIM YIELD

def figures_in(path):
    found = {}
    with open(path) as handle:
        for match in re.finditer(r"^(\w+) = (\S+)\s*$", handle.read(), re.MULTILINE):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def trim_samples(folder):
    """Untrimmed offset, trimmed error and the baseline at each code read, for each transistor sample."""
    samples = []
    for path in sorted(glob.glob(os.path.join(folder, "tt_sample_*"))):
        log = os.path.join(path, "trim.log")
        printed = os.path.join(path, "command.log")
        if not (os.path.exists(log) and os.path.exists(printed)):
            continue
        codes = {}
        with open(log) as handle:
            for match in re.finditer(r"^code ([01]{4}): out = (\S+) V", handle.read(), re.MULTILINE):
                codes[int(match.group(1), 2)] = float(match.group(2))
        figures = figures_in(printed)
        if "untrimmed_offset_mv" in figures and 8 in codes:
            samples.append({"untrimmed_mv": figures["untrimmed_offset_mv"],
                            "trimmed_mv": figures.get("trimmed_error_mv"), "codes": codes})
    if len(samples) < 10:
        raise SystemExit(f"only {len(samples)} trim samples in {folder}")
    return samples


def reset_samples(folder):
    values = []
    for path in sorted(glob.glob(os.path.join(folder, "tt_sample_*", "run.log"))):
        figures = figures_in(path)
        if "rf_error_pct" in figures:
            values.append(figures["rf_error_pct"])
    if len(values) < 10:
        raise SystemExit(f"only {len(values)} reset samples in {folder}")
    return values


def bit_spread(samples, nominal):
    """Sigma of one DAC unit's step (V), from the steps of bits 0 to 2 about code 1000b in the samples,
    each bit's variance divided by its count of units."""
    variances = []
    for bit in range(3):
        code = 8 | 1 << bit
        steps = [sample["codes"][code] - sample["codes"][8] for sample in samples if code in sample["codes"]]
        if len(steps) >= 5:
            step = nominal[code] - nominal[8]
            variances.append(np.var(np.asarray(steps) - step, ddof=1) / (1 << bit))
    if not variances:
        raise SystemExit("no DAC steps read in the trim samples")
    return float(np.sqrt(np.mean(variances)))


def trim_yield(trim_folder, reset_folder):
    env = environment()
    parameters, _ = characterized(env)
    nominal = np.asarray(parameters.baseline)
    target = env["vdd"] / 2
    samples = trim_samples(trim_folder)
    rf_errors = reset_samples(reset_folder)
    offset_sigma = float(np.std([sample["untrimmed_mv"] for sample in samples], ddof=1)) * 1e-3
    unit_sigma = bit_spread(samples, nominal)
    rf_sigma = float(np.std(rf_errors, ddof=1)) / 100

    generator = np.random.default_rng(SEED)
    offsets = generator.normal(0.0, offset_sigma, DRAWS)
    steps = generator.normal(0.0, 1.0, (DRAWS, 4)) * unit_sigma * np.sqrt([1, 2, 4, 8])
    untrimmed, trimmed, codes = [], [], []
    for draw in range(DRAWS):
        def baseline(code, draw=draw):
            bits = np.array([code >> bit & 1 for bit in range(4)]) - np.array([0, 0, 0, 1])
            return nominal[code] + offsets[draw] + float(bits @ steps[draw])
        untrimmed.append(baseline(8) - target)
        result = trim.search(baseline, target)
        trimmed.append(result.error)
        codes.append(result.code)
    trimmed = np.abs(trimmed)
    passing = float(np.mean(trimmed <= TRIM_LIMIT_MV * 1e-3))

    # one-MIP spread from the reset's mismatch, RF scaled in the model
    channel = model.Channel(parameters)
    reference = channel.peak(model.MIP_ELECTRONS)
    scales = 1 + generator.normal(0.0, rf_sigma, 200)
    spread = []
    for scale in scales:
        scaled = model.Parameters(**{**vars(parameters),
                                     "mr_current": (np.asarray(parameters.mr_current) / scale).tolist()})
        spread.append(model.Channel(scaled).peak(model.MIP_ELECTRONS))
    peaks = np.array([value[0] for value in spread])
    times = np.array([value[1] for value in spread])

    save(env, "trim_yield", {
        "draws": DRAWS, "seed": SEED, "target_v": target,
        "spreads": {"offset_sigma_mv": offset_sigma * 1e3, "unit_sigma_mv": unit_sigma * 1e3,
                    "rf_sigma_pct": rf_sigma * 100, "trim_samples": len(samples), "reset_samples": len(rf_errors)},
        "model": {"untrimmed_mv": (np.asarray(untrimmed) * 1e3).tolist(), "trimmed_mv": (trimmed * 1e3).tolist(),
                  "codes": codes, "yield": passing, "nominal_baseline_v": nominal.tolist(),
                  "mip_mv": (-peaks * 1e3).tolist(), "tpeak_us": (times * 1e6).tolist(),
                  "mip_nominal_mv": -reference[0] * 1e3},
        "transistor": {"untrimmed_mv": [sample["untrimmed_mv"] for sample in samples],
                       "trimmed_mv": [sample["trimmed_mv"] for sample in samples], "rf_error_pct": rf_errors},
    })
    print(f"model_trim_yield_pct = {passing * 100:.2f}")
    print(f"model_worst_trimmed_mv = {trimmed.max() * 1e3:.4f}")
    return 0


# REPORTS

def load(paths):
    found = []
    for path in paths:
        if os.path.exists(path):
            with open(path) as handle:
                found.append(json.load(handle))
    return found


def status_lines(statuses):
    lines = []
    for path in statuses:
        name = os.path.basename(path)
        text = open(path).read().strip() if os.path.exists(path) else "no status: the step did not run"
        lines.append((name, text))
    return lines


def figure(path, draw, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    axes_figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    draw(axes)
    axes.grid(True, alpha=0.3)
    axes.set_title(title, fontsize=9)
    axes_figure.tight_layout()
    axes_figure.savefig(path)
    plt.close(axes_figure)


def report_charge_sweep(records, command, statuses):
    lines = ["# Charge sweep", "",
             "The model's one-MIP gain is taken from block simulations at each corner, and its peak is swept "
             "in charge up to 20 MIP (80,000 e-). Transistor pulses of the whole channel at 1, 5, 10 and 20 MIP "
             "check it at the same corner. The recovery time is the time after the 20 MIP charge from which "
             "`out` stays within 1 mV of its baseline. The integral nonlinearity is the largest deviation of "
             "the model's peaks from their least-squares line through zero, in % of the 20 MIP peak.", ""]
    lines += ["| corner | charge (MIP) | model peak (mV) | transistor peak (mV) | model - transistor (%) |",
              "|---|---|---|---|---|"]
    for record in records:
        modelled = dict(zip(record["model"]["mips"], record["model"]["peak_mv"]))
        for mips, peak in zip(record["transistor"]["mips"], record["transistor"]["peak_mv"]):
            ours = modelled.get(mips)
            lines.append(f"| {record['corner']} | {mips:g} | {ours:.3f} | {peak:.3f} | {100 * (ours / peak - 1):+.2f} |"
                         if ours is not None else f"| {record['corner']} | {mips:g} | | {peak:.3f} | |")
    lines += ["", "| corner | model INL to 20 MIP (%) | transistor INL, 4 points (%) | model recovery (us) "
              "| transistor recovery (us) |", "|---|---|---|---|---|"]
    for record in records:
        measured = model.integral_nonlinearity(record["transistor"]["mips"], record["transistor"]["peak_mv"])
        lines.append(f"| {record['corner']} | {record['model']['inl_pct']:.2f} | {measured:.2f} | "
                     f"{record['model']['recovery_us']:.1f} | {record['transistor']['recovery_us']:.1f} |")
    worst = max(abs(100 * (dict(zip(record["model"]["mips"], record["model"]["peak_mv"]))[mips] / peak - 1))
                for record in records for mips, peak in zip(record["transistor"]["mips"], record["transistor"]["peak_mv"])
                if mips in record["model"]["mips"])
    lines += ["", "The reset's current from `in` with `vg` held at its level, as the model takes it from its DC sweeps: "
              "MR's channel, and the current of the junctions on `in` whose body is elsewhere (MR's first unit, "
              "MWK and MLK). A negative junction current is reverse leakage into `in`.", "",
              "| corner | csa below its level (V) | MR (pA) | junctions (pA) |", "|---|---|---|---|"]
    for record in records:
        if "reset" in record:
            part = record["reset"]
            lines += [f"| {record['corner']} | {drop:g} | {mr:.3g} | {junction:.3g} |"
                      for drop, mr, junction in zip(part["drop_v"], part["mr_pa"], part["junction_pa"])]
    swings = [record for record in records if "amplifier" in record]
    if swings:
        offsets = [-0.6, -0.4, -0.2, 0.0]
        lines += ["", "The amplifier's open-loop gain at 1 kHz with `csa` held below its level, as the model takes it "
                  "from the amplifier's block run. A gain that rises as `csa` falls leaves a smaller share of a "
                  "large charge on the sensor at the peak, and a gain that falls near the cascode floor a larger one.",
                  "", "| corner | " + " | ".join(f"csa {offset:+.1f} V" for offset in offsets) + " |",
                  "|---|" + "---|" * len(offsets)]
        for record in swings:
            part = record["amplifier"]
            order = np.argsort(part["offset_v"])
            grid, gains = np.asarray(part["offset_v"])[order], np.asarray(part["gain"])[order]
            lines.append(f"| {record['corner']} | " + " | ".join(f"{np.interp(offset, grid, gains):.0f}"
                                                               for offset in offsets) + " |")
    apart = max(abs(record["model"]["recovery_us"] - record["transistor"]["recovery_us"]) for record in records)
    lines += ["", "The peak per MIP at 20 MIP against the one-MIP peak:", "",
              "| corner | model (%) | transistors (%) |", "|---|---|---|"]
    for record in records:
        modelled = dict(zip(record["model"]["mips"], record["model"]["peak_mv"]))
        measured = dict(zip(record["transistor"]["mips"], record["transistor"]["peak_mv"]))
        lines.append(f"| {record['corner']} | {100 * (modelled[20] / (20 * modelled[1]) - 1):+.2f} | "
                     f"{100 * (measured[20] / (20 * measured[1]) - 1):+.2f} |")
    lines += ["", f"- The model's peaks are within {worst:.1f} % of the transistors' at every spot check.",
              "- MR enters the model through DC sweeps with `vg` held, which leave out the replica's state after "
              f"a large charge, so the recovery is the model's weakest figure, up to {apart:.1f} us from the "
              "transistors'."]
    return lines + [""], lambda axes: plot_charge_sweep(axes, records)


def plot_corners(axes, records, model, transistor, transistor_label="transistors"):
    """Per corner, the model as a line and the transistor points in the same colour."""
    for index, record in enumerate(records):
        colour = f"C{index}"
        axes.plot(*model(record), "-", color=colour, label=f"model, {record['corner']}")
        axes.plot(*transistor(record), "o", color=colour, label=f"{transistor_label}, {record['corner']}")


def per_mip(part):
    return part["mips"], np.asarray(part["peak_mv"]) / part["mips"]


def plot_charge_sweep(axes, records):
    plot_corners(axes, records, lambda record: per_mip(record["model"]), lambda record: per_mip(record["transistor"]))
    axes.set_xlabel("charge (MIP of 4,000 e-)")
    axes.set_ylabel("peak at out per MIP (mV)")
    axes.legend(fontsize=7)


def report_enc_cin(records, command, statuses):
    lines = ["# ENC against input capacitance", "",
             "The model's ENC adds the amplifier's series white and 1/f noise, the parallel noise of RF and "
             "the shaper's own noise, each through the weighting coefficients of the shaper as the model "
             "computes it, and takes every parameter from block simulations at the corner. The sensor "
             "capacitance is the only thing changed. The transistor points are the noise bench's estimate "
             "(.noise at `out` from 1 Hz to 1 GHz over the one-MIP peak) with the sensor replaced.", ""]
    for record in records:
        lines += [f"Corner {record['corner']}:", "",
                  "| sensor (pF) | model ENC (e-) | series white | series 1/f | parallel | shaper | transistor ENC (e-) |",
                  "|---|---|---|---|---|---|---|"]
        spots = {spot["sensor_pf"]: spot["enc_e"] for spot in record["transistor"]}
        for row in record["model"]:
            terms = row["terms"]
            spot = spots.get(row["sensor_pf"])
            lines.append(f"| {row['sensor_pf']:g} | {row['enc_e']:.1f} | {terms['white']:.1f} | {terms['flicker']:.1f} "
                         f"| {terms['parallel']:.1f} | {terms['shaper']:.1f} | {'' if spot is None else f'{spot:.1f}'} |")
        lines.append("")
    errors = [100 * abs(row["enc_e"] / spot["enc_e"] - 1) for record in records for spot in record["transistor"]
              for row in record["model"] if row["sensor_pf"] == spot["sensor_pf"]]
    if errors:
        lines += [f"- The model is within {max(errors):.1f} % of the noise bench at every spot check.",
                  "- The parallel term is the reset's own noise current into `in`, from `.noise` of the reset with "
                  "`in` and `csa` held, which exceeds 4kT/RF in the shaper's band.", ""]
    return lines, lambda axes: plot_enc_cin(axes, records)


def enc_points(rows):
    return [row["sensor_pf"] for row in rows], [row["enc_e"] for row in rows]


def plot_enc_cin(axes, records):
    plot_corners(axes, records, lambda record: enc_points(record["model"]),
                 lambda record: enc_points(record["transistor"]), "transistors (.noise)")
    axes.axhline(160, color="k", linestyle=":", linewidth=1, label="limit at 1 pF, 160 e-")
    axes.set_xlabel("sensor capacitance (pF)")
    axes.set_ylabel("ENC (e- rms)")
    axes.legend(fontsize=7)


def report_trim_yield(records, command, statuses):
    lines = ["# Trim yield", "",
             "The model's baseline at each trim code comes from the bias, shaper and buffer simulated at tt. "
             "Each draw adds an offset and an error to each DAC bit, with spreads taken from 30 transistor "
             "mismatch samples of the `trim` bench (the sigma of the untrimmed offset, and the sigma of one "
             "DAC unit from the steps that the search read), and the search of `gaspar/trim.py` then trims "
             "it. The spread of RF from 30 samples of the `reset` bench moves the model's one-MIP peak.", ""]
    for record in records:
        model_part, spreads = record["model"], record["spreads"]
        trimmed = np.asarray(model_part["trimmed_mv"])
        mip = np.asarray(model_part["mip_mv"])
        lines += ["| quantity | value |", "|---|---|",
                  f"| draws (seed {record['seed']}) | {record['draws']} |",
                  f"| offset sigma from {spreads['trim_samples']} transistor samples | {spreads['offset_sigma_mv']:.2f} mV |",
                  f"| DAC unit sigma from the same samples | {spreads['unit_sigma_mv']:.3f} mV |",
                  f"| RF sigma from {spreads['reset_samples']} transistor samples | {spreads['rf_sigma_pct']:.2f} % |",
                  f"| model untrimmed offset sigma | {np.std(model_part['untrimmed_mv']):.2f} mV |",
                  f"| model draws within 3 mV after trim | {100 * model_part['yield']:.2f} % "
                  f"({np.sum(trimmed > TRIM_LIMIT_MV)} beyond) |",
                  f"| chance that 30 such channels all pass | {100 * model_part['yield'] ** 30:.1f} % |",
                  f"| model worst error after trim | {trimmed.max():.3f} mV |",
                  f"| transistor worst error after trim | {max(record['transistor']['trimmed_mv']):.3f} mV |",
                  f"| model one-MIP peak, mean and sigma over RF | {mip.mean():.3f} mV, {mip.std():.3f} mV |", ""]
    return lines, lambda axes: plot_trim_yield(axes, records)


def plot_trim_yield(axes, records):
    for record in records:
        modelled = np.sort(record["model"]["trimmed_mv"])
        axes.plot(modelled, np.arange(1, modelled.size + 1) / modelled.size, "-", label="model, after trim")
        measured = np.sort(record["transistor"]["trimmed_mv"])
        axes.plot(measured, np.arange(1, measured.size + 1) / measured.size, "o", markersize=4,
                  label="transistor samples, after trim")
    axes.axvline(TRIM_LIMIT_MV, color="k", linestyle=":", linewidth=1, label="limit, 3 mV")
    axes.set_xlabel("|baseline - vdd/2| after trim (mV)")
    axes.set_ylabel("fraction of draws at or below")
    axes.legend(fontsize=7)


REPORTS = {"charge-sweep": ("charge_sweep", report_charge_sweep, "Model charge sweep"),
           "enc-cin": ("enc_cin", report_enc_cin, "Model ENC against sensor capacitance"),
           "trim-yield": ("trim_yield", report_trim_yield, "Model trim yield")}


def report(kind, runs, command, statuses, output, schematic=False):
    name, build, title = REPORTS[kind]
    records = load([os.path.join(run, f"{name}.json") for run in runs])
    markdown, png = os.path.join(output, f"{name}.md"), os.path.join(output, f"{name}.png")
    lines = []
    if records:
        lines, draw = build(records, command, statuses)
        figure(png, draw, f"{title}: lines from the model, points from transistors")
        lines += [f"![{title}, lines from the model and points from transistors]({name}.png)", "",
                  ("Transistor figures come from the schematics of every leaf (`signoff sim --schematic`). "
                   if schematic else
                   "Transistor figures come from the extracted `gaspar_amp` and `gaspar_reset` (capacitance only) "
                   "with the other leaves as schematics. ")
                  + "The model's parameters come from block simulations of the same netlists at the same corner.", ""]
    else:
        lines = [f"# {title}", "", "No record was written, so the steps below must be read for the failure.", ""]
    lines += ["## Run", "", f"Made by `{command}`, which ran these steps:", "", "| step | result |", "|---|---|"]
    lines += [f"| {step} | {text} |" for step, text in status_lines(statuses)]
    lines += [""]
    with open(markdown, "w") as handle:
        handle.write("\n".join(lines))
    return 0 if records else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="what", required=True)
    commands.add_parser("charge-sweep")
    commands.add_parser("enc-cin")
    yield_parser = commands.add_parser("trim-yield")
    yield_parser.add_argument("--trim", required=True, help="folder of the trim bench's mismatch samples")
    yield_parser.add_argument("--reset", required=True, help="folder of the reset bench's mismatch samples")
    report_parser = commands.add_parser("report")
    report_parser.add_argument("kind", choices=sorted(REPORTS))
    report_parser.add_argument("--run", action="append", default=[], help="run folder holding the record")
    report_parser.add_argument("--status", action="append", default=[], help="status file of a step")
    report_parser.add_argument("--command", required=True)
    report_parser.add_argument("--output", default="doc")
    report_parser.add_argument("--schematic", action="store_true", help="the runs simulated the schematics")
    args = parser.parse_args(argv)
    if args.what == "charge-sweep":
        return charge_sweep()
    if args.what == "enc-cin":
        return enc_cin()
    if args.what == "trim-yield":
        return trim_yield(args.trim, args.reset)
    return report(args.kind, args.run, args.command, args.status, args.output, args.schematic)


if __name__ == "__main__":
    sys.exit(main())
