"""Datasheet curves from the records of a whole sign-off run.

Writes doc/power_code.png, doc/wakeup.png and doc/waveforms.png. Every curve comes from
the records that `signoff run signoff/pa.toml` leaves in its run folder (each bench's
printed figures in command.log, and the wake-up bench's wakeup.txt), except the model
lines, which come from doc/records/model_codes.txt (`make model-record`) and which the
power plot's own title names. The PNGs are generated files: rerun this script after a whole
run, naming that run, and only the run, in --label.

    python3 doc/plots.py build/signoff/pa --label "whole run of .ci/run, commit 0123abc"
"""
import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from pa import measure, sim  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
DOC = pathlib.Path(__file__).resolve().parent
WAKE_VECTORS = ["time", "v(out)", "v(xpa.vcasc)", "v(drain)", "v(xpa.xcore.mid)"]
# output envelope: fundamental power over windows of this many carrier periods
ENVELOPE_PERIODS = 4
WAVEFORM_PERIODS = 3
# 1200 x 700 pixels, with type to match at the datasheet's width
FIGURE_SIZE = (12.0, 7.0)
DPI = 100
STYLE = {"font.size": 14, "axes.titlesize": 14, "axes.labelsize": 14, "xtick.labelsize": 13,
         "ytick.labelsize": 13, "legend.fontsize": 12, "figure.titlesize": 15, "lines.linewidth": 1.8,
         "lines.markersize": 7}
plt.rcParams.update(STYLE)


class RecordError(RuntimeError):
    """A record of the run is missing or unreadable."""


# RECORDS

def bench_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise RecordError(f"no {bench} run at {corner} in {run}")
    return folder


def model_codes(path):
    """{corner: array of rows (code, VCASC, dBm, drain efficiency %)} of the model record."""
    rows = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"can't read {path}: {error}") from error
    for line in lines:
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 5:
            raise RecordError(f"{path}: unparsed line {line!r}")
        try:
            values = [float(value) for value in fields[1:]]
        except ValueError:
            raise RecordError(f"{path}: unparsed line {line!r}") from None
        rows.setdefault(fields[0], []).append(values)
    missing = [corner for corner in CORNERS if corner not in rows]
    if missing:
        raise RecordError(f"{path}: no rows for {', '.join(missing)}")
    return {corner: np.array(values) for corner, values in rows.items()}


# FIGURES

def power_code(run, model_record, label, path):
    model = model_codes(model_record)
    figure, (power_axis, efficiency_axis) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    trims = set()
    for corner in CORNERS:
        colour = COLOURS[corner]
        rows = model[corner]
        power_axis.plot(rows[:, 0], rows[:, 2], color=colour, label=f"{corner} model")
        efficiency_axis.plot(rows[:, 0], rows[:, 3], color=colour)
        figures = measure.read_figures(bench_folder(run, "model", corner) / "command.log", ["trim"])
        trims.add(int(figures["trim"]))
        codes = sorted(int(found.group(1)) for name in figures
                       if (found := re.fullmatch(r"pout_code(\d+)_dbm", name)))
        if not codes:
            raise RecordError(f"model bench at {corner} printed no transistor powers")
        power_axis.plot(codes, [figures[f"pout_code{code}_dbm"] for code in codes], "o", color=colour,
                        label=f"{corner} transistors")
        efficiency_axis.plot(codes, [figures[f"de_code{code}_pct"] for code in codes], "o", color=colour)
    power_axis.set_xlabel("code")
    power_axis.set_ylabel("output power (dBm)")
    efficiency_axis.set_xlabel("code")
    efficiency_axis.set_ylabel("drain efficiency (%)")
    power_axis.legend(ncol=2)
    for axis in (power_axis, efficiency_axis):
        axis.grid(True, linewidth=0.4)
    title = (f"Output power and drain efficiency against code at trim {', '.join(map(str, sorted(trims)))}\n"
             f"points: model bench, whole circuit on the extracted pa_core; lines: Verilog-A model, {model_record.name}\n"
             f"{label}")
    return save(figure, title, path)


def envelope(time, out, gate):
    """Window end times, with the fundamental output power in dBm and the mean cascode gate
    voltage over the ENVELOPE_PERIODS carrier periods before each."""
    period = 1 / sim.CARRIER_HZ
    ends = np.arange(time[0] + ENVELOPE_PERIODS * period, time[-1], ENVELOPE_PERIODS * period)
    powers = [measure.dbm(max(measure.harmonic_power(time, out, 50.0, sim.CARRIER_HZ, end, ENVELOPE_PERIODS),
                              1e-15)) for end in ends]
    gates = [measure.mean_over(time, gate, sim.CARRIER_HZ, end, ENVELOPE_PERIODS) for end in ends]
    return ends, np.array(powers), np.array(gates)


def wake_record(run, corner):
    return measure.read_wrdata(bench_folder(run, "wakeup", corner) / "wakeup.txt", WAKE_VECTORS)


def wakeup(run, label, path):
    figure, (gate_axis, power_axis) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    for corner in CORNERS:
        record = wake_record(run, corner)
        time = record["time"]
        ends, powers, gates = envelope(time, record["v(out)"], record["v(xpa.vcasc)"])
        gate_axis.plot(ends * 1e6, gates, color=COLOURS[corner], label=corner)
        power_axis.plot(ends * 1e6, powers, color=COLOURS[corner])
    gate_axis.set_ylabel(f"VCASC (V, mean of\n{ENVELOPE_PERIODS} periods)")
    power_axis.set_ylabel(f"output power (dBm,\n{ENVELOPE_PERIODS} periods)")
    power_axis.set_xlabel("time (us); EN rises at 0.1 us")
    power_axis.set_ylim(-30, 20)
    gate_axis.legend()
    for axis in (gate_axis, power_axis):
        axis.grid(True, linewidth=0.4)
    return save(figure, f"Wake-up to code 63, trim 15: wakeup bench, whole circuit on the extracted pa_core\n{label}",
                path)


def waveforms(run, label, path):
    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharey=True)
    for axis, corner in zip(axes, ["tt", "ff_hot"]):
        record = wake_record(run, corner)
        time = record["time"]
        shown = time >= time[-1] - WAVEFORM_PERIODS / sim.CARRIER_HZ
        shown_ns = (time[shown] - time[shown][0]) * 1e9
        axis.plot(shown_ns, record["v(drain)"][shown], color="tab:red", label="cascode drain")
        axis.plot(shown_ns, record["v(xpa.xcore.mid)"][shown], color="tab:blue", label="switch drain")
        axis.plot(shown_ns, record["v(drain)"][shown] - record["v(xpa.vcasc)"][shown], color="tab:gray",
                  linestyle="--", label="cascode drain-gate")
        axis.set_title(corner)
        axis.set_xlabel("time (ns)")
        axis.grid(True, linewidth=0.4)
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(loc="center right")
    return save(figure, "Drain and switch at code 63, trim 15, end of the wake-up: wakeup bench, whole circuit on "
                f"the extracted pa_core\n{label}", path)


def save(figure, title, path):
    """Title the figure, write it at FIGURE_SIZE and DPI, and return the title."""
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")
    return title


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", type=pathlib.Path, help="sign-off run folder, such as build/signoff/pa")
    parser.add_argument("--label", required=True, help="the run, named in every figure")
    parser.add_argument("--model-record", type=pathlib.Path, default=DOC / "records" / "model_codes.txt")
    parser.add_argument("--out", type=pathlib.Path, default=DOC)
    parser.add_argument("--only", choices=["power_code", "wakeup", "waveforms"], action="append")
    arguments = parser.parse_args(argv)
    wanted = arguments.only or ["power_code", "wakeup", "waveforms"]
    try:
        if "power_code" in wanted:
            power_code(arguments.run, arguments.model_record, arguments.label, arguments.out / "power_code.png")
        if "wakeup" in wanted:
            wakeup(arguments.run, arguments.label, arguments.out / "wakeup.png")
        if "waveforms" in wanted:
            waveforms(arguments.run, arguments.label, arguments.out / "waveforms.png")
    except (RecordError, measure.MeasureError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
