"""PNG plots of the main curves from the run folders that signoff sim leaves."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from abidingrail.wrdata import read_wrdata  # noqa: E402

BENCHES = {
    "active": {"regulation": "regulation", "psrr": "psrr", "load_step": "load_step"},
    "sleep": {"regulation": "regulation", "psrr": "psrr_sleep", "load_step": "load_step_sleep"},
}


def run_folder(root, bench, corner="tt"):
    folder = root / f"abidingrail.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no run of bench {bench} at {corner}; run make sim first")
    return folder


def plot_regulation(folder, which, out):
    data = read_wrdata(folder / "regulation.dat")
    # one sweep over both ranges; the points while RANGE moves belong to neither
    pin = data["pin"]
    keep = pin > 0.99 * pin.max() if which == "active" else pin < 1e-6
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(data["load"][keep] * 1e3, data["vout"][keep], marker=".")
    axes.axhline(0.864, color="grey", linestyle="--")
    axes.axhline(0.936, color="grey", linestyle="--")
    axes.set_xlabel("load current (mA)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title(f"Load regulation, {which} range, tt, core extracted")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def plot_psrr(folder, which, out):
    data = read_wrdata(folder / "psrr.dat")
    psrr = 20 * np.log10(np.abs(data["vin"]) / np.abs(data["vout"]))
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.semilogx(data["frequency"], psrr)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title(f"Supply rejection, {which} range, tt, core extracted")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def plot_load_step(folder, which, out):
    data = read_wrdata(folder / "step.dat")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(data["time"] * 1e6, data["vout"] * 1e3)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (mV)")
    axes.set_title(f"Load step, {which} range, tt, core extracted")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", choices=sorted(BENCHES), required=True)
    parser.add_argument("--from", dest="source", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)

    benches = BENCHES[options.range]
    options.out.mkdir(parents=True, exist_ok=True)
    plot_regulation(run_folder(options.source, benches["regulation"]), options.range,
                    options.out / f"regulation_{options.range}.png")
    plot_psrr(run_folder(options.source, benches["psrr"]), options.range, options.out / f"psrr_{options.range}.png")
    plot_load_step(run_folder(options.source, benches["load_step"]), options.range,
                   options.out / f"load_step_{options.range}.png")
    print(f"plots written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
