"""Datasheet plots from the run folders of a sign-off run: one MIP, the noise density and the wake."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from gaspar import enc, rawfile  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RELEASE = 20e-6


def baseline_shifted(time_us, volts):
    millivolts = volts * 1e3
    return millivolts - millivolts[time_us < 0].mean()


def pulse_noise(spec, output, label):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        pulse = rawfile.read_plot(os.path.join(spec, "noise", corner, "noise_pulse.raw"), "transient")
        time_us = (pulse.scale - enc.PULSE_START) * 1e6
        left.plot(time_us, baseline_shifted(time_us, pulse["v(out)"]), label=corner)
    spectrum = rawfile.read_plot(os.path.join(spec, "noise", "tt", "noise_spectrum.raw"), "noise spectral")
    left.set_xlim(-0.5, 5)
    left.set_xlabel("time from the MIP (us)")
    left.set_ylabel("out - baseline (mV)")
    left.set_title("one MIP at out")
    left.legend(fontsize=8)
    left.grid(True, alpha=0.3)
    right.loglog(spectrum.scale, spectrum["onoise_spectrum"] * 1e9)
    right.set_xlabel("frequency (Hz)")
    right.set_ylabel("output noise (nV/rtHz)")
    right.set_title("noise density at out, tt")
    right.grid(True, which="both", alpha=0.3)
    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def wake(spec, output, label):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        run = rawfile.read_plot(os.path.join(spec, "wake", corner, "wake.raw"), "transient")
        time_us = (run.scale - RELEASE) * 1e6
        axes.plot(time_us, run["v(out)"], label=corner)
    axes.axvline(40, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(-5, 60)
    axes.set_ylim(0.7, 1.0)
    axes.set_xlabel("time from the release of pd (us)")
    axes.set_ylabel("out (V)")
    axes.set_title("wake: release of pd, one MIP 40 us later")
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="spec folder of a sign-off run, such as build/signoff/gaspar/spec")
    parser.add_argument("folder", help="folder for the PNG files")
    parser.add_argument("--label", default="")
    args = parser.parse_args(argv)
    pulse_noise(args.spec, os.path.join(args.folder, "pulse_noise.png"), args.label)
    wake(args.spec, os.path.join(args.folder, "wake.png"), args.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
