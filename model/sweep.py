"""Frequency and bias-current sweeps of the line model"""

import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import line  # noqa: E402

MARKS_GHZ = (0.1, 0.25, 0.5, 1, 2, 4, 6, 8, 10, 12, 15, 20, 25, 30)
FREQUENCIES = np.unique(np.concatenate([np.round(np.logspace(np.log10(0.1e9), np.log10(30e9), 61), -6),
                                        np.array(MARKS_GHZ) * 1e9]))
BIAS_SCALES = (0.5, 0.63, 0.79, 1.0, 1.26, 1.59, 2.0)
WORKERS = 4


def write_table(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def sweep_frequency(folder, header, netlist, temperature):
    print("simulating the gain cell and passives", file=sys.stderr)
    _, cell, ladder = bench.corner_model(folder, header, netlist, temperature)
    s, noise_figure = line.analyse(ladder, cell, FREQUENCIES)
    rows = []
    for number, frequency in enumerate(FREQUENCIES):
        rows.append([f"{frequency / 1e9:.4g}", *(f"{20 * math.log10(abs(s[number, i, j])):.3f}"
                                              for i, j in ((1, 0), (0, 0), (1, 1))),
                     f"{noise_figure[number]:.3f}"])
    write_table(folder / "sweep.csv", ["frequency_ghz", "s21_db", "s11_db", "s22_db", "nf_db"], rows)
    inside = (FREQUENCIES >= 0.5e9) & (FREQUENCIES <= 12e9)
    s21 = 20 * np.log10(np.abs(s[:, 1, 0]))
    return {"points": len(FREQUENCIES), "s21_min_db": s21[inside].min(), "s21_max_db": s21[inside].max()}


def bias_point(folder, header, netlist, temperature, scale):
    """One bias current, in a folder of its own."""
    point = folder / f"bias_{scale:g}"
    point.mkdir(exist_ok=True)
    text = bench.deck("model_cell.sp", header, netlist).replace(".param bias=1\n", f".param bias={scale:g}\n")
    if f".param bias={scale:g}\n" not in text:
        raise bench.BenchError("the cell deck has no bias parameter")
    values, cell, ladder = bench.cell_model(point, text, temperature)
    s, noise_figure = line.analyse(ladder, cell, bench.FREQUENCY)
    _, _, y21, _ = cell.y(bench.FREQUENCY)
    return [f"{scale:g}", f"{values['icell_a'] * 1e3:.3f}", f"{abs(y21) * 1e3:.2f}",
            f"{20 * math.log10(abs(s[0, 1, 0])):.3f}", f"{noise_figure[0]:.3f}"]


def sweep_bias(folder, header, netlist, temperature):
    print(f"simulating the gain cell at {len(BIAS_SCALES)} bias currents", file=sys.stderr)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(lambda scale: bias_point(folder, header, netlist, temperature, scale), BIAS_SCALES))
    write_table(folder / "sweep.csv", ["bias_scale", "cell_current_ma", "gm_ms", "s21_6ghz_db", "nf_6ghz_db"], rows)
    return {"points": len(rows), "s21_design_db": float(rows[BIAS_SCALES.index(1.0)][3])}


def main(argv):
    sweeps = {"frequency": sweep_frequency, "bias": sweep_bias}
    if len(argv) != 2 or argv[1] not in sweeps:
        print("usage: sweep.py frequency|bias", file=sys.stderr)
        return 2
    try:
        result = sweeps[argv[1]](*bench.environment())
    except bench.BenchError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
