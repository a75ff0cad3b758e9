"""Datasheet tables, curves and Touchstone files from a whole sign-off run"""

import csv
import json
import math
import re
import subprocess
import sys
from collections import OrderedDict
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")


CELL_COUNTS = {"gain_cell": 4, "bias_mirror": 1, "pd_switch": 1, "base_termination": 1, "collector_termination": 1,
               "dc_block": 2, "base_padding": 3, "collector_padding": 3, "end_padding": 2, "output_loss": 1,
               "supply_decoupling": 1}


def load_limits():
    """Rows of the specification and of the project, in the order of the configuration files."""
    rows = OrderedDict()
    for path in (ROOT / "signoff/sage_ladder.limits.toml", ROOT / "signoff/sage_ladder.toml"):
        text = path.read_text()
        for block in re.split(r"^\[\[spec\]\]\s*$", text, flags=re.M)[1:]:
            block = re.split(r"^\[", block, flags=re.M)[0]
            fields = dict(re.findall(r'^(\w+)\s*=\s*"?([^"\n]*)"?\s*$', block, flags=re.M))
            fields["own"] = path.name == "sage_ladder.toml"
            rows[fields["name"]] = fields
    if not rows:
        raise SystemExit("no [[spec]] rows found")
    return rows


def load_values(run):
    path = run / "spec/values.csv"
    if not path.is_file():
        raise SystemExit(f"missing {path}: run make signoff first")
    values = OrderedDict()
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if not row["value"]:
                continue
            values.setdefault(row["row"], []).append((row["where"], float(row["value"])))
    return values


def command_figures(path, names):
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    try:
        return bench.figures(path.read_text(), names)
    except bench.BenchError as error:
        raise SystemExit(f"{path}: {error}") from None


def number(value):
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def limit_text(fields):
    parts = []
    if "min" in fields:
        parts.append(f"at least {fields['min']}")
    if "max" in fields:
        parts.append(f"at most {fields['max']}")
    return " and ".join(parts)


def results_table(limits, values):
    lines = ["| Row | Limit | Unit | Least | Typical | Greatest | Where judged | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for name, fields in limits.items():
        found = values.get(name)
        if not found:
            lines.append(f"| {fields.get('about', name)} | {limit_text(fields)} | {fields.get('unit', '')} "
                         f"| | | | | not measured |")
            continue
        numbers = [value for _, value in found]
        typical = [value for where, value in found if where.startswith("typical") and "sample" not in where]
        places = sorted({where.split(" sample")[0] for where, _ in found})
        samples = sum(1 for where, _ in found if "sample" in where)
        where = ", ".join(places) + (f", {samples} mismatch samples" if samples else "")
        source = "model against extraction" if name == "model_agreement" else "extraction"
        label = fields.get("about", name) + (" (stretch)" if fields.get("stretch") == "true" else "")
        label += " (project's own row)" if fields["own"] else ""
        lines.append(f"| {label} | {limit_text(fields)} | {fields.get('unit', '')} | {number(min(numbers))} "
                     f"| {number(typical[0]) if len(typical) == 1 else ''} | {number(max(numbers))} | {where} "
                     f"| {source} |")
    return "\n".join(lines)


def sparameters(run, corner):
    table = measure.read_table(run / f"spec/sparam/{corner}/sparam.txt")
    frequency = measure.vector(table, "frequency").real
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    for (i, j), name in {(0, 0): "s_1_1", (1, 0): "s_2_1", (0, 1): "s_1_2", (1, 1): "s_2_2"}.items():
        s[:, i, j] = measure.vector(table, name)
    return frequency, s


def plot_sparameters(run, target):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=100)
    for corner in CORNERS:
        frequency, s = sparameters(run, corner)
        axes[0].semilogx(frequency / 1e9, 20 * np.log10(np.abs(s[:, 1, 0])), label=corner)
        axes[1].semilogx(frequency / 1e9, 20 * np.log10(np.abs(s[:, 0, 0])), label=f"S11 {corner}")
        axes[1].semilogx(frequency / 1e9, 20 * np.log10(np.abs(s[:, 1, 1])), linestyle="--", label=f"S22 {corner}")
    axes[0].set_ylim(-20, 16)
    axes[0].set_ylabel("S21 (dB)")
    axes[1].set_ylim(-40, 0)
    axes[1].set_ylabel("S11, S22 (dB)")
    for axis in axes:
        axis.axvspan(0.5, 12, color="0.92")
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=7)
    axes[1].legend(fontsize=5, ncol=2)
    save(figure, target / "datasheet_sparam.png", "S-parameters, extracted cells")


def noise_at(run, corner):
    table = measure.read_table(run / f"spec/noise/{corner}/noise.txt")
    frequency = measure.vector(table, "frequency").real
    return frequency, measure.noise_figure(frequency, np.abs(measure.vector(table, "inoise_spectrum")))


def plot_noise(run, sweeps, target):
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for number_, corner in enumerate(CORNERS):
        frequency, noise_figure = noise_at(run, corner)
        colour = f"C{number_}"
        axis.plot(frequency / 1e9, noise_figure, color=colour, label=f"transistors {corner}")
        with open(sweeps / f"frequency_{corner}.csv", newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if 1.0 <= float(row["frequency_ghz"]) <= 13.0]
        axis.plot([float(row["frequency_ghz"]) for row in rows], [float(row["nf_db"]) for row in rows],
                  color=colour, linestyle="--", label=f"model {corner}")
    axis.axhline(5.5, color="0.5", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6)
    save(figure, target / "datasheet_noise.png", "noise figure, extracted cells, and the line model (dashed)")


def plot_wake(run, target):
    table = measure.read_table(run / "spec/wake/typical/wake.txt")
    time = measure.vector(table, "time").real * 1e9
    figure, axes = plt.subplots(2, 1, figsize=(6, 3.6), dpi=100, sharex=True)
    axes[0].plot(time, measure.vector(table, "v(rfout)").real, linewidth=0.5)
    axes[0].set_ylabel("rfout (V)")
    axes[1].plot(time, measure.vector(table, "v(xdut.vccs)").real, label="vccs")
    axes[1].plot(time, measure.vector(table, "v(xdut.vb2)").real, label="vb2")
    axes[1].plot(time, measure.vector(table, "v(xdut.xbt.vb1f)").real, label="vb1f")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (ns), pd released at 20 ns")
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    save(figure, target / "datasheet_wake.png", "wake-up with a -20 dBm 2 GHz tone, typical, extracted cells")


def plot_model(run, sweeps, target):
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for number_, corner in enumerate(CORNERS):
        frequency, s = sparameters(run, corner)
        colour = f"C{number_}"
        axis.semilogx(frequency / 1e9, 20 * np.log10(np.abs(s[:, 1, 0])), color=colour, label=f"transistors {corner}")
        with open(sweeps / f"frequency_{corner}.csv", newline="") as handle:
            rows = list(csv.DictReader(handle))
        axis.semilogx([float(row["frequency_ghz"]) for row in rows], [float(row["s21_db"]) for row in rows],
                      color=colour, linestyle="--", label=f"model {corner}")
    axis.set_xlim(0.1, 30)
    axis.set_ylim(-10, 16)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6)
    save(figure, target / "datasheet_model.png", "line model (dashed) against the extracted transistors")


def save(figure, path, title):
    figure.suptitle(title, fontsize=9)
    figure.text(0.99, 0.01, "made by doc/datasheet.py, make datasheet", ha="right", fontsize=6, color="0.5")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def model_table(run):
    lines = ["| Corner | S21 model (dB) | S21 transistors (dB) | S21 difference at 6 GHz (dB) "
             "| Greatest S21 difference, 0.5 to 12 GHz (dB) | NF model (dB) | NF `noise` bench (dB) | NF difference (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = command_figures(run / f"spec/model/{corner}/command.log",
                                  ("model_s21_db", "transistor_s21_db", "s21_error_db", "s21_band_error_db",
                                   "model_nf_db", "nf_error_db"))
        frequency, noise_figure = noise_at(run, corner)
        bench_nf = float(np.interp(6e9, frequency, noise_figure))
        lines.append(f"| {corner} | {figures['model_s21_db']:.2f} | {figures['transistor_s21_db']:.2f} "
                     f"| {figures['s21_error_db']:.2f} | {figures['s21_band_error_db']:.2f} "
                     f"| {figures['model_nf_db']:.2f} | {bench_nf:.2f} | {figures['nf_error_db']:.2f} |")
    return "\n".join(lines)


def touchstone(run, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        frequency, s = sparameters(run, corner)
        network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50,
                               name=f"sage_ladder_{corner}")
        network.write_touchstone(str(folder / f"sage_ladder_{corner}"))
        print(f"wrote {folder / f'sage_ladder_{corner}.s2p'}")


def areas(core, placement):
    report = core / "report.json"
    if not report.is_file():
        raise SystemExit(f"missing {report}: run make signoff first")
    figures = json.loads(report.read_text())["figures"]
    lines = ["| Cell | Instances | Area (um2) | Wiring capacitance (fF) |", "|---|---|---|---|"]
    for cell, count in CELL_COUNTS.items():
        lines.append(f"| {cell} | {count} | {figures[f'{cell}.area_um2']:,.0f} | {figures[f'{cell}.wiring_fF']:.0f} |")
    core_area = sum(CELL_COUNTS[cell] * figures[f"{cell}.area_um2"] for cell in ("gain_cell", "bias_mirror", "pd_switch"))
    total = sum(count * figures[f"{cell}.area_um2"] for cell, count in CELL_COUNTS.items())
    if not placement.is_file():
        raise SystemExit(f"missing {placement}: run make placement-png first")
    macro = [re.fullmatch(r"macro with its coils: ([\d.]+) x ([\d.]+) um, (\d+) um2", row)
             for row in placement.read_text().splitlines() if row.startswith("macro with its coils:")]
    if len(macro) != 1 or macro[0] is None:
        raise SystemExit(f"{placement} gives no single area of the macro")
    width, height, area = macro[0].groups()
    lines += ["", f"The drawn core (four gain cells, bias_mirror and pd_switch) takes {core_area:,.0f} um2 and "
              f"all cell instances {total:,.0f} um2. The macro with its coils takes {width} x {height} um "
              f"({int(area):,} um2), as placed by doc/plot_placement.py (`make placement-png`)."]
    return "\n".join(lines)


def pd_levels(core):
    """The pd pin's switching levels from the pd_switch block bench at each corner."""
    parts = []
    for corner in CORNERS:
        figures = command_figures(core / f"spec/pd_switch/{corner}/post.log", ("pd_off_trip_v", "pd_on_trip_v"))
        parts.append(f"{figures['pd_on_trip_v']:.2f} V falling and {figures['pd_off_trip_v']:.2f} V rising at {corner}")
    return "; ".join(parts) + " (`pd_switch` block bench, 300 ns edges)"


def made_at(run):
    """Commit of the run, which make signoff writes beside the run folders."""
    path = run.parent / "run_commit.txt"
    if not path.is_file():
        raise SystemExit(f"missing {path}: run make signoff, which records the commit of its run")
    return path.read_text().strip()


def main(argv):
    if len(argv) != 3:
        print("usage: datasheet.py RUN_FOLDER SWEEP_FOLDER TOUCHSTONE_FOLDER", file=sys.stderr)
        return 2
    run, sweeps, touch = (Path(value) for value in argv)
    report = run / "report.json"
    if not report.is_file():
        raise SystemExit(f"missing {report}: run make signoff first")
    verdict = json.loads(report.read_text())
    stamp = datetime.fromtimestamp(report.stat().st_mtime, tz=timezone.utc).strftime("%Y-%m-%d")
    target = ROOT / "doc"
    print(f"reading the run in {run}, verdict {verdict['verdict']}")

    plot_sparameters(run, target)
    plot_noise(run, sweeps, target)
    plot_wake(run, target)
    plot_model(run, sweeps, target)
    touchstone(run, touch)

    template = (target / "datasheet_template.md").read_text()
    text = template.format(
        run=f"`signoff run signoff/sage_ladder.toml` (signoff {verdict['version']}) on {stamp}, commit {made_at(run)}",
        verdict=verdict["verdict"], results=results_table(load_limits(), load_values(run)), model=model_table(run),
        areas=areas(run.parent / "core", ROOT / "build/placement.txt"), pd_levels=pd_levels(run.parent / "core"))
    header = "<!-- Generated by doc/datasheet.py (make datasheet) from doc/datasheet_template.md; edit those. -->\n"
    (target / "datasheet.md").write_text(header + text)
    print(f"wrote {target / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
