"""Lossy-line model and its bench"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import line  # noqa: E402

CELL = dict(gm_s=0.045, delay_s=5e-12, cin_f=116e-15, gin_s=0.2e-3, cout_f=45e-15, gout_s=30e-6,
            cfb_f=0.5e-15, rn_ohm=26.0, ib_a=5e-6, reference_hz=6e9)


def bare_cell(gm=0.03):
    return line.Cell(gm_s=gm, delay_s=0.0, cin_f=0.0, gin_s=0.0, cout_f=0.0, gout_s=0.0, cfb_f=0.0,
                     rn_ohm=0.0, ib_a=0.0, reference_hz=1e9)


def open_blocks(**values):
    """DC blocks and bypasses made ideal, and nothing on the ports or the terminations but the lines."""
    settings = dict(dc_block_f=1.0, base_bypass_f=1.0, supply_bypass_f=1.0, bottom_plate_f=0.0, wire_f=0.0,
                    line_feed_ohm=math.inf, output_loss_f=0.0)
    settings.update(values)
    return line.Ladder(**settings)


@pytest.mark.parametrize("gm", [0.02, 0.045])
def test_lossless_low_frequency_gain_is_n_gm_z0_over_two(gm):
    print("lossless lines, cells as bare gm, at 1 MHz")
    ladder = open_blocks(coil_q=1e12)
    s, _ = line.analyse(ladder, bare_cell(gm), [1e6])
    assert abs(s[0, 1, 0]) == pytest.approx(4 * gm * 50.0 / 2, rel=1e-3)
    assert abs(s[0, 0, 0]) < 1e-3


@pytest.mark.parametrize("feed", [1200.0, 600.0])
def test_line_feed_shunts_the_collector_termination(feed):
    print(f"lossless lines at 1 MHz with a {feed:g} ohm feed on the collector termination")
    gm = 0.03
    s, _ = line.analyse(open_blocks(coil_q=1e12, line_feed_ohm=feed), bare_cell(gm), [1e6])
    # the cells' current sees the load, the termination and the feed in parallel
    assert abs(s[0, 1, 0]) == pytest.approx(4 * gm / (2 / 50.0 + 1 / feed), rel=1e-3)


def test_output_loss_takes_its_conductance_at_the_output():
    print("lossless lines at 60 GHz with and without the output RC, bare cells")
    frequency = 60e9
    ladder = open_blocks(coil_q=1e12, output_loss_ohm=150.0, output_loss_f=25e-15)
    omega = 2 * math.pi * frequency
    expected = (omega * 25e-15) ** 2 * 150.0 / (1 + (omega * 150.0 * 25e-15) ** 2)
    assert expected == pytest.approx(4.4e-3, rel=0.02)
    # a one-port's reflection loss is 1 - |S22|^2, which the RC must now show
    lossless = line.analyse(open_blocks(coil_q=1e12, output_loss_f=0.0), bare_cell(1e-6), [frequency])[0]
    lossy = line.analyse(ladder, bare_cell(1e-6), [frequency])[0]
    assert abs(lossless[0, 1, 1]) > abs(lossy[0, 1, 1]) + 0.02


def test_doubled_coil_loss_lowers_s21_by_the_line_attenuation():
    print("coil Q of 40 and 20 at 10 GHz, padded taps, bare cells")
    frequency = 10e9
    padding = (line.Ladder().section_f,) * 4
    lighter = open_blocks(coil_q=40.0, base_padding_f=padding, collector_padding_f=padding)
    heavier = open_blocks(coil_q=20.0, base_padding_f=padding, collector_padding_f=padding)
    drop = line.s21_db(lighter, bare_cell(), [frequency])[0] - line.s21_db(heavier, bare_cell(), [frequency])[0]

    # equal attenuation A on both lines gives a gain in N exp(-N A); A from cosh(theta) = 1 + ZY/2
    omega = 2 * math.pi * frequency
    inductance, capacitance = lighter.section_h, lighter.section_f

    def attenuation(q):
        resistance = 2 * math.pi * 10e9 * inductance / q
        return np.arccosh(1 + (resistance + 1j * omega * inductance) * (1j * omega * capacitance) / 2).real

    expected = 4 * (attenuation(20.0) - attenuation(40.0)) * 20 / math.log(10)
    assert drop == pytest.approx(expected, abs=0.03)
    assert drop > 0


def test_noise_figure_of_noiseless_cells_on_lossless_lines():
    print("noiseless cells, terminations and ports at 290 K, 1 MHz")
    gm = 0.03
    ladder = open_blocks(coil_q=1e12, temperature_k=line.T0)
    _, noise_figure = line.analyse(ladder, bare_cell(gm), [1e6])
    # source and base termination share the taps; the collector termination and load meet the gain A0
    gain = 4 * gm * 50.0 / 2
    assert noise_figure[0] == pytest.approx(10 * math.log10(2 + 2 / gain ** 2), abs=0.01)


def test_cell_noise_raises_the_noise_figure():
    ladder = line.Ladder()
    quiet = dict(CELL, rn_ohm=0.0, ib_a=0.0)
    _, low = line.analyse(ladder, line.Cell(**quiet), [6e9])
    _, high = line.analyse(ladder, line.Cell(**CELL), [6e9])
    assert high[0] > low[0] + 0.3


def test_missing_or_garbled_cell_parameter_is_rejected():
    missing = dict(CELL)
    del missing["gm_s"]
    with pytest.raises(ValueError, match="missing cell parameter: gm_s"):
        line.Cell(**missing)
    with pytest.raises(ValueError, match="cin_f is not a number"):
        line.Cell(**dict(CELL, cin_f="116f"))
    with pytest.raises(ValueError, match="positive"):
        line.Cell(**dict(CELL, gm_s=-0.045))


def test_padding_must_match_the_cell_count():
    with pytest.raises(ValueError, match="padding"):
        line.Ladder(base_padding_f=(135e-15,) * 3)


# bench measurements

def y_figures(cell, frequency):
    y11, y12, y21, y22 = (complex(value) for value in cell.y(frequency))
    values = dict(rn_ohm=cell.rn_ohm, ib_a=cell.ib_a)
    for name, value in (("y11", y11), ("y12", y12), ("y21", y21), ("y22", y22)):
        values[f"{name}_re"], values[f"{name}_im"] = value.real, value.imag
    return values


def test_cell_parameters_come_back_from_their_y_parameters():
    print("Y parameters of a known cell at 6 GHz, read back")
    known = line.Cell(**CELL)
    found = bench.cell_from(y_figures(known, 6e9), 6e9)
    for name in ("gm_s", "delay_s", "cin_f", "gin_s", "cout_f", "gout_s", "cfb_f"):
        assert getattr(found, name) == pytest.approx(getattr(known, name), rel=1e-9), name


def test_cell_without_transconductance_is_refused():
    values = y_figures(line.Cell(**CELL), 6e9)
    values["y21_re"] = values["y21_im"] = 0.0
    with pytest.raises(bench.BenchError, match="transconductance"):
        bench.cell_from(values)


def test_figures_are_read_once_each():
    text = "Doing analysis at TEMP = 27.0 and TNOM = 27.0\nicell_a = 3.9e-3\n  rn_ohm = 26.6\nnote\n"
    assert bench.figures(text, ("icell_a", "rn_ohm")) == {"icell_a": 3.9e-3, "rn_ohm": 26.6}


@pytest.mark.parametrize("text, message", [
    ("icell_a = 3.9e-3\n", "missing figure rn_ohm"),
    ("icell_a = 3.9e-3\nrn_ohm = 2x6\n", "not a number"),
    ("icell_a = nan\nrn_ohm = 26\n", "not finite"),
    ("icell_a = 1\nrn_ohm = 26\nrn_ohm = 27\n", "twice"),
])
def test_figures_refuse_missing_garbled_or_repeated_lines(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.figures(text, ("icell_a", "rn_ohm"))


def test_decks_get_the_corner_and_absolute_includes():
    text = bench.deck("model_amplifier.sp", "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {ROOT}/circuits/sage_ladder.spice" in lines
    assert f".include {ROOT}/benches/supply.inc" in lines


def test_environment_names_the_missing_variable(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.setenv(name, "27" if name == "SIGNOFF_TEMP" else "/run")
    assert bench.environment()[3] == 27.0
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(bench.BenchError, match="SIGNOFF_NETLIST is not set"):
        bench.environment()
