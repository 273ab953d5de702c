#!/usr/bin/env python3
"""Generates the datasheet's plots, doc/datasheet_*.png, from the records in doc/records/."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet  # noqa: E402

DOC = os.path.join(datasheet.ROOT, "doc")
DPI = 100
S11_LIMIT_DB = -7


class NotDrawn(Exception):
    pass


def record(folder, name, columns, text=()):
    path = os.path.join(folder, name)
    try:
        return datasheet.read_record(path, columns, text)
    except FileNotFoundError:
        raise NotDrawn(f"no record {path}") from None


def curves(folder):
    _, _, data = record(folder, datasheet.CURVES, datasheet.CURVE_COLUMNS, text=("corner", "curve"))
    corners = list(dict.fromkeys(data["corner"]))
    points = {}
    for corner, curve, frequency, value in zip(data["corner"], data["curve"], data["frequency_hz"], data["db"]):
        points.setdefault((corner, curve), []).append((frequency, value))
    return corners, {key: sorted(values) for key, values in points.items()}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def plot_response(folder, path):
    corners, points = curves(folder)
    if not any(curve.startswith("response_") for _, curve in points):
        raise NotDrawn(f"no per-tone response in {os.path.join(folder, datasheet.CURVES)}")
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for index, corner in enumerate(corners):
        color = f"C{index}"
        for curve, style in (("response_i", "-"), ("response_q", "--")):
            if (corner, curve) not in points:
                raise datasheet.DatasheetError(f"{folder}: no {curve} at {corner}")
            frequency, gain = zip(*points[(corner, curve)])
            axes.plot([value / 1e6 for value in frequency], gain, style, color=color, marker="o", markersize=3,
                      label=corner if curve == "response_i" else None)
    tones = sorted({frequency / 1e6 for key, values in points.items() if key[1].startswith("response_")
                    for frequency, _ in values})
    axes.set_xscale("log")
    axes.set_xticks(tones, [datasheet.number(tone) for tone in tones])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("baseband frequency (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Baseband response, transistors with the extracted core", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def plot_s11(folder, path):
    corners, points = curves(folder)
    if not any(curve == "s11" for _, curve in points):
        raise NotDrawn(f"no S11 in {os.path.join(folder, datasheet.CURVES)}")
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for index, corner in enumerate(corners):
        if (corner, "s11") not in points:
            raise datasheet.DatasheetError(f"{folder}: no s11 at {corner}")
        frequency, value = zip(*points[(corner, "s11")])
        axes.plot([item / 1e9 for item in frequency], value, color=f"C{index}", marker="o", markersize=3,
                  label=corner)
    axes.axhline(S11_LIMIT_DB, color="black", linestyle=":", linewidth=1, label="limit")
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("Input reflection with the LO running, transistors with the extracted core", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def plot_lo_sweep(folder, path):
    _, _, sweep = record(folder, "lo_sweep.csv", datasheet.MODEL_RECORDS["lo_sweep"][1])
    _, _, compared = record(folder, "model_vs_transistors.csv", datasheet.MODEL_RECORDS["model_vs_transistors"][1])
    order = sweep["gate_h1_v"].argsort()
    figure, (gain, current) = plt.subplots(1, 2, figsize=(7, 3.2))
    gain.plot(sweep["gate_h1_v"][order], sweep["gain_i_db"][order], "-", color="C0", label="model, I")
    gain.plot(sweep["gate_h1_v"][order], sweep["gain_q_db"][order], "--", color="C1", label="model, Q")
    gain.plot(compared["gate_h1_v"], compared["transistor_gain_db"], "ko", markersize=5, label="transistors")
    gain.set_xlabel("gate LO amplitude, first harmonic (V)")
    gain.set_ylabel("conversion gain (dB)")
    current.plot(sweep["gate_h1_v"][order], sweep["pair_current_ua"][order], "-", color="C0", label="model")
    current.set_xlabel("gate LO amplitude, first harmonic (V)")
    current.set_ylabel("pair current (uA)")
    for axes in (gain, current):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.suptitle("Gain and pair current against the LO amplitude, model and transistors", fontsize=10)
    save(figure, path)


def plot_multitone(folder, path):
    _, _, data = record(folder, "multitone.csv", datasheet.MODEL_RECORDS["multitone"][1])
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(data["baseband_hz"] / 1e6, data["out_i_dbv"], "-", color="C0", linewidth=1, label="I")
    axes.plot(data["baseband_hz"] / 1e6, data["out_q_dbv"], "--", color="C1", linewidth=1, label="Q")
    axes.set_xlabel("baseband frequency (MHz)")
    axes.set_ylabel("output (dBV)")
    axes.set_title("Multitone spectrum, model", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


PLOTS = {
    "datasheet_response.png": plot_response,
    "datasheet_s11.png": plot_s11,
    "datasheet_lo_sweep.png": plot_lo_sweep,
    "datasheet_multitone.png": plot_multitone,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", default=datasheet.RECORDS, help="folder of the records (default doc/records)")
    parser.add_argument("--out", default=DOC, help="folder of the plots (default doc)")
    parser.add_argument("--available-only", action="store_true",
                        help="draw the plots whose records exist and succeed when others cannot be drawn")
    args = parser.parse_args(argv)

    missing = 0
    for name, plot in PLOTS.items():
        try:
            plot(args.records, os.path.join(args.out, name))
            print(f"plot_datasheet: wrote {os.path.join(args.out, name)}")
        except NotDrawn as reason:
            missing += 1
            print(f"plot_datasheet: {name} not drawn: {reason}", file=sys.stderr)
        except datasheet.DatasheetError as error:
            print(f"plot_datasheet: {error}", file=sys.stderr)
            return 1
    return 1 if missing and not args.available_only else 0


if __name__ == "__main__":
    sys.exit(main())
