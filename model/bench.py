"""Line model against the transistors"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 6e9
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
CELL_FIGURES = ("icell_a", "ib_a", "termination_ohm", "line_feed_ohm", "y11_re", "y11_im", "y21_re", "y21_im",
                "y12_re", "y12_im", "y22_re", "y22_im", "rn_ohm", "mim80_f", "mim942_f",
                "mim1163_f", "mim711_f", "mim6640_f", "mim7040_f", "mim7128_f")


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


def cell_from(values, frequency=FREQUENCY):
    """Cell parameters from its Y parameters at one frequency."""
    omega = 2 * math.pi * frequency
    y11 = complex(values["y11_re"], values["y11_im"])
    y12 = complex(values["y12_re"], values["y12_im"])
    y21 = complex(values["y21_re"], values["y21_im"])
    y22 = complex(values["y22_re"], values["y22_im"])
    if abs(y21) == 0:
        raise BenchError("the cell has no transconductance")
    return line.Cell(gm_s=abs(y21), delay_s=-np.angle(y21) / omega, cin_f=y11.imag / omega, gin_s=y11.real,
                     cout_f=y22.imag / omega, gout_s=y22.real, cfb_f=-y12.imag / omega,
                     rn_ohm=values["rn_ohm"], ib_a=values["ib_a"], reference_hz=frequency)


def ladder_from(values, temperature_c):
    """The designed passives with their values at the corner."""
    return line.Ladder(base_padding_f=(values["mim80_f"],) + (values["mim942_f"],) * 3,
                       collector_padding_f=(values["mim1163_f"],) * 3 + (values["mim80_f"],),
                       arm_f=values["mim711_f"], dc_block_f=3 * values["mim6640_f"],
                       base_bypass_f=4 * values["mim7040_f"], supply_bypass_f=13 * values["mim7128_f"],
                       termination_ohm=values["termination_ohm"],
                       line_feed_ohm=values["line_feed_ohm"], temperature_k=temperature_c + 273.15)


def corner_model(folder, header, netlist, temperature_c):
    """Simulate the gain cell and the designed passives at the corner, and build the model."""
    values = simulate(folder, "model_cell.sp", deck("model_cell.sp", header, netlist), CELL_FIGURES)
    return values, cell_from(values), ladder_from(values, temperature_c)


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
        print("simulating the amplifier at 6 GHz", file=sys.stderr)
        amplifier = simulate(folder, "model_amplifier.sp", deck("model_amplifier.sp", header, netlist),
                             ("s21_db",))
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    s, noise_figure = line.analyse(ladder, cell, FREQUENCY)
    model_s21 = 20 * math.log10(abs(s[0, 1, 0]))
    result = {
        "s21_error_db": abs(model_s21 - amplifier["s21_db"]),
        "model_s21_db": model_s21,
        "model_nf_db": noise_figure[0],
        "transistor_s21_db": amplifier["s21_db"],
        "cell_gm_ms": cell.gm_s * 1e3,
        "cell_cin_ff": cell.cin_f * 1e15,
        "cell_cout_ff": cell.cout_f * 1e15,
        "cell_current_ma": values["icell_a"] * 1e3,
    }
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
