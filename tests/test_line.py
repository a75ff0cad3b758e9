"""Lossy-line model and its bench"""

import math
import re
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
    settings = dict(dc_block_f=1.0, base_bypass_f=1.0, supply_bypass_f=1.0, bottom_plate_f=0.0, top_plate_f=0.0,
                    line_feed_ohm=math.inf, output_loss_f=0.0, parasitic_scale=0.0)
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


def test_wire_load_counts_as_padding_on_its_tap():
    print("20 fF moved from the padding of g2 to its wire, 6 and 12 GHz")
    padded = line.Ladder(wire_f={}, base_padding_f=(80e-15, 140e-15, 140e-15, 140e-15))
    wired = line.Ladder(wire_f={"g2": 20e-15}, base_padding_f=(80e-15, 120e-15, 140e-15, 140e-15))
    cell = line.Cell(**CELL)
    assert np.allclose(line.analyse(wired, cell, [6e9, 12e9])[0], line.analyse(padded, cell, [6e9, 12e9])[0])
    with pytest.raises(ValueError, match="no node of the model"):
        line.Ladder(wire_f={"g5": 20e-15})


def test_coil_oxide_is_split_half_to_each_end():
    print("node admittances with and without the coils' oxide, 10 GHz")
    frequency = 10e9
    omega = 2 * math.pi * frequency
    bare, _ = line._build(line.Ladder(wire_f={}, parasitic_scale=0.0), line.Cell(**CELL), frequency)
    oxide, _ = line._build(line.Ladder(wire_f={}, parasitic_scale=1.1), line.Cell(**CELL), frequency)
    added = np.diag(oxide.matrix - bare.matrix).imag / omega
    section, half = line.Ladder().section_h, line.Ladder().section_h / 2
    assert added[oxide.index["g2"]] == pytest.approx(1.1 * 26.55e-15, rel=0.002)
    assert added[oxide.index["b0"]] == pytest.approx(1.1 * 16.14e-15 / 2, rel=0.002)
    assert line.Ladder().coil_f(section) == pytest.approx(26.55e-15, rel=0.002)
    assert line.Ladder().coil_f(half) == pytest.approx(16.14e-15, rel=0.002)


def tabulate(cell, frequency):
    admittance = np.array([np.reshape(cell.y(f), (2, 2)) for f in frequency])
    return line.TabulatedCell(frequency, admittance, np.array([cell.noise(f) for f in frequency]))


GRID = np.logspace(np.log10(60e6), np.log10(60e9), 121)


def test_tabulated_cell_follows_the_cell_it_was_taken_from():
    print("known cell tabulated from 60 MHz to 60 GHz, read between grid points and through the model")
    known = line.Cell(**CELL)
    table = tabulate(known, GRID)
    for frequency in (0.1e9, 7.3e9, 29e9):
        assert np.allclose(table.y(frequency), known.y(frequency), rtol=2e-3), frequency
        assert np.allclose(table.noise(frequency), known.noise(frequency), rtol=5e-3), frequency
    frequency = [0.3e9, 6e9, 12e9]
    s_known, nf_known = line.analyse(line.Ladder(), known, frequency)
    s_table, nf_table = line.analyse(line.Ladder(), table, frequency)
    assert np.allclose(20 * np.log10(np.abs(s_table[:, 1, 0])), 20 * np.log10(np.abs(s_known[:, 1, 0])), atol=0.01)
    assert np.allclose(nf_table, nf_known, atol=0.01)


def test_tabulated_cell_refuses_a_garbled_table_or_a_point_outside_it():
    table = tabulate(line.Cell(**CELL), GRID)
    with pytest.raises(ValueError, match="outside the cell table"):
        table.y(70e9)
    with pytest.raises(ValueError, match="2 by 2"):
        line.TabulatedCell(GRID, table.admittance_s[:, 0], table.noise_a2)
    with pytest.raises(ValueError, match="rise"):
        line.TabulatedCell(GRID[::-1], table.admittance_s, table.noise_a2)
    broken = table.admittance_s.copy()
    broken[5, 1, 0] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        line.TabulatedCell(GRID, broken, table.noise_a2)


def test_correlated_cell_noise_that_cancels_at_the_output_adds_nothing():
    print("one cell whose base and collector noise cancel at the output, at 6 GHz")
    frequency = 6e9
    ladder = line.Ladder(cells=1, base_padding_f=(135e-15,), collector_padding_f=(205e-15,), wire_f={})
    known = line.Cell(**CELL)
    y = np.reshape(known.y(frequency), (2, 2))
    net, _ = line._build(ladder, known, frequency)
    ports = [net.index["rfin"], net.index["rfout"]]
    loaded = net.matrix.copy()
    loaded[ports, ports] += 1.0 / ladder.port_ohm
    z = np.linalg.inv(loaded)
    transfer = z[ports[1], [net.index["g1"], net.index["c1"]]]

    def noise_figure(drive):
        matrix = 1e-22 * np.outer(drive, np.conj(drive))
        cell = line.TabulatedCell([5e9, 7e9], [y, y], [matrix + 1e-40 * np.eye(2)] * 2)
        return line.analyse(ladder, cell, [frequency])[1][0]

    quiet = noise_figure([0, 0])
    assert noise_figure([transfer[1], -transfer[0]]) == pytest.approx(quiet, abs=1e-6)
    assert noise_figure([transfer[1], transfer[0]]) > quiet + 1.0


def test_supply_behind_the_header_takes_the_collector_termination():
    print("lossless lines at 1 MHz, vccs left to the header alone, 50 ohm header and 1 F at the pin")
    gm = 0.03
    ladder = open_blocks(coil_q=1e12, supply_bypass_f=1e-18, header_ohm=50.0, pin_bypass_f=1.0)
    s, _ = line.analyse(ladder, bare_cell(gm), [1e6])
    # the termination is now 100 ohm to ground beside the 50 ohm load
    assert abs(s[0, 1, 0]) == pytest.approx(4 * gm / (1 / 50.0 + 1 / 100.0), rel=1e-3)


# bench measurements

KNOWN_NOISE = np.array([[6.0e-24, -8.7e-24 + 3.3e-23j], [-8.7e-24 - 3.3e-23j, 9.5e-22]])


def spectra(matrix, turn):
    """Noise densities of base, collector, base less collector and base less turned collector."""
    def density(weights):
        weights = np.array(weights)
        return math.sqrt((weights @ matrix @ weights.conj()).real)
    return [density(weights) for weights in ([1, 0], [0, 1], [1, -1], [1, -turn])]


@pytest.mark.parametrize("turn", [1 / (1j * 1.3), 0.4 - 0.7j])
def test_noise_correlation_gives_back_a_known_matrix(turn):
    print(f"known base and collector noise, 45 percent correlated, quadrature turn {turn:.3g}")
    columns = [np.array([value]) for value in spectra(KNOWN_NOISE, turn)]
    found = bench.noise_correlation(*columns, np.array([turn]))[0]
    assert np.allclose(found, KNOWN_NOISE, rtol=1e-9, atol=1e-30)


def test_noise_correlation_refuses_an_unturned_node_or_too_strong_a_correlation():
    columns = [np.array([value]) for value in spectra(KNOWN_NOISE, -1j)]
    with pytest.raises(bench.BenchError, match="not turned"):
        bench.noise_correlation(*columns, np.array([1.0 + 0j]))
    columns[2] = np.array([1e-13])
    with pytest.raises(bench.BenchError, match="more than one"):
        bench.noise_correlation(*columns, np.array([-1j]))
    columns[0] = np.array([0.0])
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.noise_correlation(*columns, np.array([-1j]))


def write_table(path, names, rows):
    path.write_text(" ".join(["frequency", *names]) + "\n"
                    + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


def write_cell_tables(folder, cell, frequency, turn_f=26.5e-12):
    """The tables that model_cell.sp writes, made from a known cell."""
    turn = 1 / (2j * np.pi * frequency * turn_f)
    y = np.array([cell.y(f) for f in frequency])
    noise = np.array([spectra(cell.noise(f), q) for f, q in zip(frequency, turn)])
    write_table(folder / "cell_base.txt", ("y11_re", "y11_im", "y21_re", "y21_im"),
                np.column_stack([frequency, y[:, 0].real, y[:, 0].imag, y[:, 2].real, y[:, 2].imag]))
    write_table(folder / "cell_collector.txt", ("y12_re", "y12_im", "y22_re", "y22_im", "turn_re", "turn_im"),
                np.column_stack([frequency, y[:, 1].real, y[:, 1].imag, y[:, 3].real, y[:, 3].imag,
                                 turn.real, turn.imag]))
    for column, name in enumerate(("base", "collector", "difference", "quadrature")):
        write_table(folder / f"cell_noise_{name}.txt", ("onoise_spectrum",),
                    np.column_stack([frequency, noise[:, column]]))


def test_cell_tables_give_back_the_cell(tmp_path):
    print("tables of a known cell written as ngspice would, read back")
    known = line.Cell(**CELL)
    write_cell_tables(tmp_path, known, GRID)
    found = bench.cell_table(tmp_path)
    assert np.allclose(found.admittance_s, [np.reshape(known.y(f), (2, 2)) for f in GRID], rtol=1e-9)
    assert np.allclose(found.noise_a2, [known.noise(f) for f in GRID], rtol=1e-6, atol=1e-30)
    y11, _, y21, _ = known.y(6e9)
    values = dict(y11_re=y11.real, y11_im=y11.imag, y21_re=y21.real, y21_im=y21.imag)
    bench.check_spot(found, values)
    values["y21_re"] *= -1
    with pytest.raises(bench.BenchError, match="y21"):
        bench.check_spot(found, values)


def test_cell_tables_must_share_one_grid(tmp_path):
    write_cell_tables(tmp_path, line.Cell(**CELL), GRID)
    write_table(tmp_path / "cell_noise_quadrature.txt", ("onoise_spectrum",),
                np.column_stack([GRID * 1.01, np.full(len(GRID), 1e-11)]))
    with pytest.raises(bench.BenchError, match="one frequency grid"):
        bench.cell_table(tmp_path)
    (tmp_path / "cell_noise_base.txt").unlink()
    with pytest.raises(bench.BenchError, match="cell_noise_base.txt was not written"):
        bench.cell_table(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("frequency s21_re s21_im\n1e9 1 0\n2e9 1 0\n", None),
    ("frequency s21_re\n1e9 1\n2e9 1\n", "no single column s21_im"),
    ("frequency s21_re s21_im\n1e9 1 0\n2e9 1\n", "unreadable number|do not match"),
    ("frequency s21_re s21_im\n1e9 1 0\n2e9 1 x\n", "unreadable number"),
    ("frequency s21_re s21_im\n1e9 1 0\n2e9 1 inf\n", "not finite"),
    ("frequency s21_re s21_im\n2e9 1 0\n1e9 1 0\n", "rising"),
    ("frequency s21_re s21_im\n1e9 1 0\n", "fewer than two"),
    ("s21_re s21_im frequency\n1 0 1e9\n1 0 2e9\n", "frequency column"),
])
def test_tables_refuse_missing_or_garbled_columns(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    if message is None:
        frequency, columns = bench.read_table(path, ("s21_re", "s21_im"))
        assert list(frequency) == [1e9, 2e9] and list(columns["s21_re"]) == [1.0, 1.0]
        return
    with pytest.raises(bench.BenchError, match=message):
        bench.read_table(path, ("s21_re", "s21_im"))


def test_band_runs_meet_at_6_ghz_and_span_the_band(tmp_path):
    print("S21 runs from 0.5 to 6 GHz and from 6 to 12 GHz, merged")
    low = np.geomspace(0.5e9, 6e9, 22)
    high = 6e9 * 2 ** (np.arange(7) / 6)
    write_table(tmp_path / "amplifier_low.txt", ("s21_re", "s21_im"), np.column_stack([low, low / 1e9, -low / 1e9]))
    write_table(tmp_path / "amplifier_high.txt", ("s21_re", "s21_im"), np.column_stack([high, high / 1e9, 0 * high]))
    frequency, s21 = bench.band_s21(tmp_path)
    assert len(frequency) == 28 and frequency[21] == pytest.approx(6e9) and frequency[-1] == pytest.approx(12e9)
    assert s21[0] == pytest.approx(0.5 - 0.5j) and s21[-1] == pytest.approx(12.0)
    write_table(tmp_path / "amplifier_high.txt", ("s21_re", "s21_im"),
                np.column_stack([high[:-1], high[:-1], 0 * high[:-1]]))
    with pytest.raises(bench.BenchError, match="no point at 12 GHz"):
        bench.band_s21(tmp_path)


def test_noise_figure_adds_the_source_at_290_k():
    print("input noise equal to the source's own at 290 K gives 3 dB")
    source = math.sqrt(4 * line.BOLTZMANN * line.T0 * 50.0)
    assert bench.noise_figure_db(source) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert bench.noise_figure_db(source * math.sqrt(3)) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.noise_figure_db(0.0)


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


def test_model_wires_are_those_of_the_top_level():
    print("wire loads of the line model against the cparasitic lines of circuits/sage_ladder.spice")
    netlist = (ROOT / "circuits/sage_ladder.spice").read_text()
    loads = {node: float(value) * 1e-15
             for node, value in re.findall(r"^XW\w+ (\w+) vss cparasitic c=([0-9.]+)f", netlist, flags=re.M)}
    model = line.Ladder().wire_f
    assert model == pytest.approx({node: loads[node] for node in model})
    assert set(loads) - set(model) == {"vb2", "irefm"}
