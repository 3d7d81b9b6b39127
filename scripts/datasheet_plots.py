import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

OPEN_LOOP_CORNERS = ["tt", "ss_hot", "ff_cold"]
CODE_LINE = re.compile(r"^code\s+(\d+)\s+(\S+) uA\s+predicted\s+(\S+) uA$", re.MULTILINE)
TARGET_UA = 10.0


class PlotError(Exception):
    pass


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no curve file at {path}")
    with path.open() as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 10:
        raise PlotError(f"{path}: only {data.shape[0]} points")
    columns = {}
    for name in names:
        if name not in header:
            raise PlotError(f"{path}: no column {name} in {header}")
        columns[name] = data[:, header.index(name)]
    columns["scale"] = data[:, 0]
    return columns


def stamp(figure, source):
    figure.text(0.99, 0.005, source, ha="right", va="bottom", fontsize=6, color="0.4")


def save(figure, path):
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > 150_000:
        raise PlotError(f"{path} is {size} bytes, over 150 kB")


# OPEN-LOOP GAIN AND PHASE
def open_loop(runs, output, source):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for corner in OPEN_LOOP_CORNERS:
        curve = read_columns(runs / "open_loop" / corner / "open_loop.dat", ["gain_db", "phase_deg"])
        frequency = curve["scale"]
        phase = np.degrees(np.unwrap(np.radians(curve["phase_deg"])))
        gain_axis.semilogx(frequency, curve["gain_db"], label=corner)
        phase_axis.semilogx(frequency, phase, label=corner)
    gain_axis.axhline(0, color="0.6", linewidth=0.8)
    gain_axis.set_ylabel("Differential gain (dB)")
    gain_axis.legend()
    gain_axis.grid(True, which="both", linewidth=0.3)
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    phase_axis.grid(True, which="both", linewidth=0.3)
    gain_axis.set_title("Open loop, 2 pF on each output, vicm 0.9 V")
    figure.tight_layout()
    stamp(figure, source)
    save(figure, output / "open_loop_gain_phase.png")


# GAIN-OF-TWO STEP RESPONSE
def pga_step(runs, output, source):
    curve = read_columns(runs / "pga_step" / "tt" / "pga_step.dat", ["v(outp)", "v(outn)", "vout", "vin"])
    time = curve["scale"] * 1e6
    start = 39.8
    shown = time >= start
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    # Reset phases of the pga testbench: until 40 us, and from 41.5 to 43.5 us
    for start_reset, end_reset in ((start - 40, 0.0), (1.5, 3.5)):
        axis.axvspan(start_reset, end_reset, color="0.92", linewidth=0)
    axis.plot(time[shown] - 40, curve["v(outp)"][shown], label="outp")
    axis.plot(time[shown] - 40, curve["v(outn)"][shown], label="outn")
    axis.plot(time[shown] - 40, curve["vout"][shown], label="outp - outn")
    axis.plot(time[shown] - 40, -2 * curve["vin"][shown], "--", color="0.5", linewidth=0.8,
              label="-2 x input step")
    axis.set_xlabel("Time from the end of the first reset (us)")
    axis.set_ylabel("Voltage (V)")
    axis.set_title("Gain-of-two stage at tt, steps of +0.5 V and -0.5 V (reset shaded)")
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    stamp(figure, source)
    save(figure, output / "pga_step_response.png")


# REFERENCE START-UP
def startup(runs, output, source):
    curve = read_columns(runs / "startup" / "tt" / "startup.dat",
                         ["v(avdd)", "iref_ua", "inject_ua", "vcm"])
    time = curve["scale"] * 1e6
    figure, (voltage_axis, current_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0))
    voltage_axis.plot(time, curve["v(avdd)"], label="avdd")
    voltage_axis.plot(time, curve["vcm"], label="output common mode")
    voltage_axis.set_ylabel("Voltage (V)")
    voltage_axis.legend(fontsize=8)
    voltage_axis.grid(True, linewidth=0.3)
    current_axis.plot(time, curve["iref_ua"], label="reference current")
    current_axis.plot(time, curve["inject_ua"], label="start-up injector")
    current_axis.set_ylabel("Current (uA)")
    current_axis.set_xlabel("Time (us)")
    current_axis.legend(fontsize=8)
    current_axis.grid(True, linewidth=0.3)
    voltage_axis.set_title("Power-up at tt, 10 us supply ramp, code 16")
    figure.tight_layout()
    stamp(figure, source)
    save(figure, output / "reference_startup.png")


# TRIMMED CURRENT AGAINST CODE
def trim_codes(path, output, source):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no trim sweep at {path}")
    found = CODE_LINE.findall(path.read_text())
    codes = np.array([int(code) for code, _, _ in found])
    if sorted(codes.tolist()) != list(range(32)):
        raise PlotError(f"{path}: the sweep holds codes {codes.tolist()}, not 0 to 31")
    current = np.array([float(value) for _, value, _ in found])
    predicted = np.array([float(value) for _, _, value in found])
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.plot(codes, current, "o", markersize=4, label="simulated")
    axis.plot(codes, predicted, "-", linewidth=0.8, label="predicted from code 16")
    axis.axhline(TARGET_UA, color="0.5", linestyle="--", linewidth=0.8, label="target")
    axis.set_xlabel("Trim code")
    axis.set_ylabel("Reference current (uA)")
    axis.set_title("Reference current against trim code at tt, 3.3 V, 27 C")
    axis.set_xticks(range(0, 32, 4))
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    stamp(figure, source)
    save(figure, output / "trim_codes.png")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Draws the datasheet's curves from the runs of datasheet/purediff_ota_curves.toml.")
    parser.add_argument("runs", help="the curve configuration's run folder (its spec/ is read)")
    parser.add_argument("trim_sweep", help="output of tclsh scripts/reference_runs.tcl alpha")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--commit", required=True)
    arguments = parser.parse_args(argv)
    runs = Path(arguments.runs) / "spec"
    output = Path(arguments.output)
    try:
        open_loop(runs, output, f"make curves, commit {arguments.commit}")
        pga_step(runs, output, f"make curves, commit {arguments.commit}")
        startup(runs, output, f"make curves, commit {arguments.commit}")
        trim_codes(arguments.trim_sweep, output,
                   f"scripts/reference_runs.tcl alpha, commit {arguments.commit}")
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
