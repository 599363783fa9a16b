"""Plots for the bench methods note, drawn from the last bench runs under build/."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import settle  # noqa: E402
import spice  # noqa: E402

def lock_transient(run_folder, output):
    time, wave = spice.read_wrdata(run_folder / "settle" / "settle.dat", settle.SETTLE_COLUMNS)
    vdd = float(np.max(wave["ref_clk"]))
    reference = measure.crossings(time, wave["ref_clk"], vdd / 2)
    feedback = measure.crossings(time, wave["fb_clk"], vdd / 2)
    edges, offsets = measure.edge_pairs(reference, feedback)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(edges * 1e9, offsets * 1e12, ".-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("fb_clk − ref_clk (ps)")
    bottom.plot(time * 1e9, wave["vtune"] * 1e3, linewidth=0.8)
    bottom.set_ylabel("vtune (mV)")
    bottom.set_xlabel("time (ns)")
    top.set_title("Settling run at tt from a 250 ps phase error")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def phase_noise(run_folder, output, target_ghz=4.0):
    """L(f) = S_out / 2 by source and in total at one target, from the noise bench's spectra."""
    path = Path(run_folder) / "noise_spectra.csv"
    if not path.is_file():
        raise spice.BenchError(f"{path} is missing")
    with path.open() as handle:
        rows = [row for row in csv.DictReader(handle) if abs(float(row["target_ghz"]) - target_ghz) < 1e-6]
    if not rows:
        raise spice.BenchError(f"{path} has no spectra at {target_ghz:g} GHz")
    offsets = np.array([float(row["offset_hz"]) for row in rows])
    figure, axis = plt.subplots(figsize=(7, 5))
    for source in [name for name in rows[0] if name not in ("target_ghz", "offset_hz")]:
        density = np.array([float(row[source]) for row in rows])
        if np.any(density <= 0):
            continue
        style = {"color": "black", "linewidth": 1.6} if source == "total" else {"linewidth": 0.9}
        axis.semilogx(offsets, 10 * np.log10(density / 2), label=source, **style)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Locked phase noise at {target_ghz:g} GHz, tt, model estimate")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def tuning_curves(vco_folders, output):
    figure, axis = plt.subplots(figsize=(7, 5))
    for corner, folder in vco_folders.items():
        path = folder / "tuning.csv"
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise spice.BenchError(f"{path} is empty")
        for band in sorted({int(row["band"]) for row in rows}):
            points = [row for row in rows if int(row["band"]) == band]
            vtune = [float(row["vtune_v"]) for row in points]
            frequency = [float(row["frequency_ghz"]) for row in points]
            axis.plot(vtune, frequency, {"tt": "C0", "ss": "C1", "ff": "C2"}[corner],
                      label=corner if band == 0 else None, linewidth=0.8)
    axis.axhspan(3.5, 4.5, color="grey", alpha=0.2)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("output frequency (GHz)")
    axis.set_title("QVCO tuning curves, 16 bands, inside the control window")
    axis.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=Path, help="signoff output folder of a settle run at tt")
    parser.add_argument("--vco", type=Path, help="signoff output folder of a vco run at tt, ss and ff")
    parser.add_argument("--noise", type=Path, help="signoff output folder of a noise run at tt")
    args = parser.parse_args()
    if args.settle:
        lock_transient(args.settle / "spec" / "settle" / "tt", ROOT / "doc" / "lock_transient.png")
    if args.vco:
        folders = {corner: args.vco / "spec" / "vco" / corner for corner in ("tt", "ss", "ff")}
        tuning_curves(folders, ROOT / "doc" / "tuning_curves.png")
    if args.noise:
        phase_noise(args.noise / "spec" / "noise" / "tt", ROOT / "doc" / "phase_noise.png")


if __name__ == "__main__":
    main()
