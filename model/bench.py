"""Line model against the transistors"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "benches")]
import line  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 6e9
BAND_HZ = (0.5e9, 12e9)
PORT_OHM = 50.0
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
CELL_FIGURES = ("icell_a", "termination_ohm", "bias_feed_ohm", "collector_termination_ohm", "line_feed_ohm",
                "y11_re", "y11_im", "y21_re", "y21_im", "base_padding_f", "collector_padding_f", "end_padding_f",
                "arm_f", "dc_block_f", "top_plate_f", "bottom_plate_f", "base_bypass_f", "supply_bypass_f",
                "parasitic_scale")


class BenchError(Exception):
    pass


def deck(name, header, netlist):
    """A deck of benches/ with the corner's header and cells in front, and its includes made absolute."""
    title, body = (ROOT / "benches" / name).read_text().split("\n", 1)
    body = body.replace(".include ../circuits/", f".include {ROOT}/circuits/")
    body = re.sub(r"^\.include (\w+\.inc)$", lambda match: f".include {ROOT}/benches/{match.group(1)}",
                  body, flags=re.M)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def figures(text, names):
    """The figures printed as 'name = number', each of the names exactly once."""
    found = {}
    for raw in text.splitlines():
        match = FIGURE.match(raw)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"figure {name} is not finite: {value!r}")
        if name in found:
            raise BenchError(f"figure {name} printed twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"missing figure {missing[0]}")
    return found


def simulate(folder, name, text, names):
    path = folder / name
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{path.stem}.log").write_text(run.stdout + run.stderr)
    errors = [row for row in (run.stdout + run.stderr).splitlines() if row.lstrip().lower().startswith("error")]
    if run.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit code {run.returncode}"
        raise BenchError(f"{name}: {reason}")
    return figures(run.stdout, names)


def read_table(path, names):
    """Frequency and the named real columns of a table written by wrdata with its vector names."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    try:
        vectors = measure.read_table(path)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    if path.read_text().split(None, 1)[0] != "frequency":
        raise BenchError(f"{path.name} does not begin with a frequency column")
    for name in names:
        if name not in vectors or np.iscomplexobj(vectors[name]):
            raise BenchError(f"{path.name} has no single column {name}")
    frequency = vectors["frequency"].real
    if len(frequency) < 2:
        raise BenchError(f"{path.name} holds fewer than two frequencies")
    columns = {name: vectors[name] for name in names}
    if not all(np.all(np.isfinite(values)) for values in (frequency, *columns.values())):
        raise BenchError(f"{path.name} has a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path.name} frequencies are not positive and rising")
    return frequency, columns


def noise_correlation(base, collector, difference, quadrature, turn):
    """Correlation matrix of the short-circuit noise currents of base and collector, A^2/Hz.

    The arguments are the noise densities (A/rtHz) of the base current, the collector current,
    the base less the collector, and the base less the collector turned by the complex factor turn.
    """
    base_power, collector_power = np.square(base), np.square(collector)
    difference_power, quadrature_power = np.square(difference), np.square(quadrature)
    turn = np.asarray(turn, dtype=complex)
    if np.any(base_power <= 0) or np.any(collector_power <= 0):
        raise BenchError("the cell noise is not positive at both ports")
    if np.any(np.abs(turn.imag) < 0.1 * np.abs(turn)):
        raise BenchError("the quadrature node is not turned from the collector")
    real = (base_power + collector_power - difference_power) / 2
    imaginary = ((base_power + np.abs(turn) ** 2 * collector_power - quadrature_power) / 2
                 - turn.real * real) / turn.imag
    cross = real + 1j * imaginary
    if np.any(np.abs(cross) ** 2 > base_power * collector_power * (1 + 1e-6)):
        raise BenchError("the base and collector noise correlate by more than one")
    matrix = np.zeros((len(base_power), 2, 2), dtype=complex)
    matrix[:, 0, 0], matrix[:, 1, 1] = base_power, collector_power
    matrix[:, 0, 1], matrix[:, 1, 0] = cross, cross.conj()
    return matrix


def cell_table(folder):
    """The cell's Y parameters and noise over frequency from the tables of model_cell.sp."""
    frequency, base = read_table(folder / "cell_base.txt", ("y11_re", "y11_im", "y21_re", "y21_im"))
    others = [read_table(folder / "cell_collector.txt",
                         ("y12_re", "y12_im", "y22_re", "y22_im", "turn_re", "turn_im"))]
    for name in ("base", "collector", "difference", "quadrature"):
        others.append(read_table(folder / f"cell_noise_{name}.txt", ("onoise_spectrum",)))
    for other, _ in others:
        if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-9):
            raise BenchError("the cell tables are not on one frequency grid")
    collector = others[0][1]
    noise = [columns["onoise_spectrum"] for _, columns in others[1:]]
    admittance = np.zeros((len(frequency), 2, 2), dtype=complex)
    admittance[:, 0, 0] = base["y11_re"] + 1j * base["y11_im"]
    admittance[:, 1, 0] = base["y21_re"] + 1j * base["y21_im"]
    admittance[:, 0, 1] = collector["y12_re"] + 1j * collector["y12_im"]
    admittance[:, 1, 1] = collector["y22_re"] + 1j * collector["y22_im"]
    turn = collector["turn_re"] + 1j * collector["turn_im"]
    try:
        return line.TabulatedCell(frequency, admittance, noise_correlation(*noise, turn))
    except ValueError as error:
        raise BenchError(str(error)) from None


def check_spot(cell, values, frequency=FREQUENCY):
    """The table must give the Y parameters that the spot run at 6 GHz measured."""
    y11, _, y21, _ = cell.y(frequency)
    for name, table in (("y11", y11), ("y21", y21)):
        spot = complex(values[f"{name}_re"], values[f"{name}_im"])
        if abs(table - spot) > 1e-4 * abs(spot):
            raise BenchError(f"the cell table gives {name} = {table:.4g} at 6 GHz, the spot run {spot:.4g}")
    if abs(y21) == 0:
        raise BenchError("the cell has no transconductance")


def ladder_from(values, temperature_c):
    """The extracted passive cells with their values at the corner, each where the design puts it."""
    return line.Ladder(base_padding_f=(values["end_padding_f"],) + (values["base_padding_f"],) * 3,
                       collector_padding_f=(values["collector_padding_f"],) * 3 + (values["end_padding_f"],),
                       arm_f=values["arm_f"], dc_block_f=values["dc_block_f"], top_plate_f=values["top_plate_f"],
                       bottom_plate_f=values["bottom_plate_f"], base_bypass_f=values["base_bypass_f"],
                       supply_bypass_f=values["supply_bypass_f"], termination_ohm=values["termination_ohm"],
                       bias_feed_ohm=values["bias_feed_ohm"],
                       collector_termination_ohm=values["collector_termination_ohm"],
                       line_feed_ohm=values["line_feed_ohm"], parasitic_scale=values["parasitic_scale"],
                       temperature_k=temperature_c + 273.15)


def cell_model(folder, text, temperature_c):
    """Run a cell deck in the folder and build the model from it."""
    values = simulate(folder, "model_cell.sp", text, CELL_FIGURES)
    cell = cell_table(folder)
    check_spot(cell, values)
    return values, cell, ladder_from(values, temperature_c)


def corner_model(folder, header, netlist, temperature_c):
    """Simulate the gain cell and the extracted passive cells at the corner, and build the model."""
    return cell_model(folder, deck("model_cell.sp", header, netlist), temperature_c)


def noise_figure_db(input_noise_v, source_ohm=PORT_OHM):
    """Noise figure from the noise referred to a noiseless source, with the source's own at 290 K."""
    if not input_noise_v > 0:
        raise BenchError(f"input noise {input_noise_v!r} is not positive")
    return 10 * math.log10(1 + input_noise_v ** 2 / (4 * line.BOLTZMANN * line.T0 * source_ohm))


def band_s21(folder):
    """The transistors' S21 over the band from the two runs of model_amplifier.sp."""
    names = ("s21_re", "s21_im")
    low_hz, low = read_table(folder / "amplifier_low.txt", names)
    high_hz, high = read_table(folder / "amplifier_high.txt", names)
    if not math.isclose(low_hz[-1], high_hz[0], rel_tol=1e-9):
        raise BenchError("the two S21 runs do not meet")
    frequency = np.concatenate([low_hz, high_hz[1:]])
    s21 = np.concatenate([low["s21_re"] + 1j * low["s21_im"], high["s21_re"][1:] + 1j * high["s21_im"][1:]])
    for edge in (*BAND_HZ, FREQUENCY):
        if not np.any(np.isclose(frequency, edge, rtol=1e-9)):
            raise BenchError(f"the S21 runs have no point at {edge / 1e9:g} GHz")
    if frequency[0] < BAND_HZ[0] * (1 - 1e-9) or frequency[-1] > BAND_HZ[1] * (1 + 1e-9):
        raise BenchError("the S21 runs reach outside the band")
    if np.any(s21 == 0):
        raise BenchError("the transistors give no S21")
    return frequency, s21


def environment():
    """Run folder, corner header, cell netlist and temperature that signoff gives a command."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set") from None


def main():
    try:
        folder, header, netlist, temperature = environment()
        print("simulating the gain cell and passives", file=sys.stderr)
        values, cell, ladder = corner_model(folder, header, netlist, temperature)
        print("simulating the amplifier from 0.5 to 12 GHz and its noise at 6 GHz", file=sys.stderr)
        amplifier = simulate(folder, "model_amplifier.sp", deck("model_amplifier.sp", header, netlist),
                             ("input_noise_v",))
        frequency, s21 = band_s21(folder)
        transistor_nf = noise_figure_db(amplifier["input_noise_v"])
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    # model on the transistors' grid
    s, noise_figure = line.analyse(ladder, cell, frequency)
    model_db = 20 * np.log10(np.abs(s[:, 1, 0]))
    transistor_db = 20 * np.log10(np.abs(s21))
    at = int(np.argmin(np.abs(frequency - FREQUENCY)))
    y11, _, y21, y22 = cell.y(FREQUENCY)
    omega = 2 * math.pi * FREQUENCY
    result = {
        "s21_error_db": abs(model_db[at] - transistor_db[at]),
        "s21_band_error_db": np.max(np.abs(model_db - transistor_db)),
        "nf_error_db": abs(noise_figure[at] - transistor_nf),
        "model_s21_db": model_db[at],
        "model_nf_db": noise_figure[at],
        "transistor_s21_db": transistor_db[at],
        "transistor_nf_db": transistor_nf,
        "cell_gm_ms": abs(y21) * 1e3,
        "cell_cin_ff": y11.imag / omega * 1e15,
        "cell_cout_ff": y22.imag / omega * 1e15,
        "cell_current_ma": values["icell_a"] * 1e3,
    }
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
