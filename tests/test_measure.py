"""Bench measurements"""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

LOGARITHMIC = np.logspace(7, np.log10(60e9), 400)
LINEAR = np.linspace(0.5e9, 12e9, 185)
FREQUENCY = np.union1d(LOGARITHMIC, LINEAR)


def flat_sparams(gain_db=10.0, s11=0.1, s22=0.2, delay=100e-12):
    s21 = 10 ** (gain_db / 20) * np.exp(-2j * np.pi * FREQUENCY * delay)
    return (np.full(FREQUENCY.size, s11, complex), s21, np.full(FREQUENCY.size, 0.01, complex),
            np.full(FREQUENCY.size, s22, complex))


# stability factor

def test_mu_known_answer():
    # s11 = 0, s22 = 0.5, s12 s21 = 0.25: mu = 1 / (0.5 + 0.25)
    assert measure.stability_mu(np.array([0j]), np.array([0.5 + 0j]), np.array([0.5 + 0j]), np.array([0.5 + 0j]))[0] \
        == pytest.approx(4 / 3)


def test_mu_is_not_the_output_side_factor():
    # the same two-port seen from the other port gives mu' = 2, so a swap of ports is caught
    assert measure.stability_mu(np.array([0.5 + 0j]), np.array([0.5 + 0j]), np.array([0.5 + 0j]), np.array([0j]))[0] \
        == pytest.approx(2.0)


# S-parameter figures

def test_sparam_figures_of_a_flat_amplifier():
    figures = measure.sparam_figures(FREQUENCY, *flat_sparams())
    assert figures["s21_min_db"] == pytest.approx(10.0)
    assert figures["s21_ripple_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-20.0)
    assert figures["s22_max_db"] == pytest.approx(-13.98, abs=0.01)
    assert figures["gd_var_ps"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("worst_at", [0.5e9, 0.625e9, 11e9, 12e9])
def test_sparam_picks_the_worst_at_either_end(worst_at):
    s11, s21, s12, s22 = flat_sparams()
    dip = np.argmin(np.abs(FREQUENCY - worst_at))
    assert FREQUENCY[dip] == pytest.approx(worst_at, rel=1e-3)
    s21[dip] *= 10 ** (-2 / 20)
    s11[dip] = 0.5
    figures = measure.sparam_figures(FREQUENCY, s11, s21, s12, s22)
    assert figures["s21_min_db"] == pytest.approx(8.0)
    assert figures["s21_ripple_db"] == pytest.approx(2.0)
    assert figures["s11_max_db"] == pytest.approx(-6.02, abs=0.01)


def test_sparam_ignores_points_outside_the_band():
    s11, s21, s12, s22 = flat_sparams()
    outside = np.argmin(np.abs(FREQUENCY - 20e9))
    s21[outside] = 0.01
    assert measure.sparam_figures(FREQUENCY, s11, s21, s12, s22)["s21_min_db"] == pytest.approx(10.0)


def test_group_delay_variation_has_its_sign_and_size():
    # delay rising linearly by 20 ps from 1 to 12 GHz
    slope = 20e-12 / 11e9
    phase = -2 * np.pi * (100e-12 * FREQUENCY + slope * FREQUENCY ** 2 / 2)
    delay = measure.group_delay(FREQUENCY, np.exp(1j * phase))
    assert delay[np.argmin(np.abs(FREQUENCY - 6e9))] == pytest.approx(100e-12 + slope * 6e9, rel=0.01)
    s11, _, s12, s22 = flat_sparams()
    assert measure.sparam_figures(FREQUENCY, s11, np.exp(1j * phase), s12, s22)["gd_var_ps"] == pytest.approx(20.0, rel=0.03)


@pytest.mark.parametrize("edge", [0.5e9, 1e9, 12e9])
def test_sparam_fails_without_a_band_edge_on_the_grid(edge):
    keep = ~np.isclose(FREQUENCY, edge, rtol=1e-6, atol=0)
    assert keep.sum() == FREQUENCY.size - 1
    with pytest.raises(MeasureError, match=re.escape(f"band edge {edge:g} Hz")):
        measure.sparam_figures(FREQUENCY[keep], *(values[keep] for values in flat_sparams()))


def test_sparam_on_the_logarithmic_grid_alone_fails():
    s11, s21, s12, s22 = flat_sparams()
    on_log = np.isin(FREQUENCY, LOGARITHMIC)
    with pytest.raises(MeasureError, match="band edge"):
        measure.sparam_figures(FREQUENCY[on_log], s11[on_log], s21[on_log], s12[on_log], s22[on_log])


def test_sparam_sees_s22_at_the_top_edge_that_the_logarithmic_grid_misses():
    # S22 rises to -8 dB at 12 GHz alone, between the logarithmic points 11.75 and 12.03 GHz
    s11, s21, s12, s22 = flat_sparams()
    s22[np.isclose(FREQUENCY, 12e9, rtol=1e-9)] = 10 ** (-8 / 20)
    assert measure.sparam_figures(FREQUENCY, s11, s21, s12, s22)["s22_max_db"] == pytest.approx(-8.0)


def sweep_table(frequency, gain_db=10.0):
    s21 = 10 ** (gain_db / 20) * np.exp(-2j * np.pi * frequency * 100e-12)
    return {"frequency": frequency.astype(complex), "s_2_1": s21, "s_1_1": np.full(frequency.size, 0.1 + 0j)}


def test_join_sweeps_keeps_one_point_a_frequency_from_the_first_sweep():
    band = sweep_table(np.array([1e9, 2e9, 3e9]), 12.0)
    wide = sweep_table(np.array([0.5e9, 1e9 * (1 + 1e-12), 2.5e9, 4e9]), 10.0)
    joined = measure.join_sweeps(band, wide)
    assert joined["frequency"].real == pytest.approx([0.5e9, 1e9, 2e9, 2.5e9, 3e9, 4e9])
    assert measure.db(joined["s_2_1"]) == pytest.approx([10, 12, 12, 10, 12, 10])
    # in the other order the shared point comes from the other sweep
    assert measure.db(measure.join_sweeps(wide, band)["s_2_1"])[1] == pytest.approx(10.0)


def test_join_sweeps_fails_on_sweeps_of_other_vectors():
    band = sweep_table(np.array([1e9, 2e9]))
    wide = sweep_table(np.array([0.5e9, 4e9]))
    del wide["s_1_1"]
    with pytest.raises(MeasureError, match="different vectors"):
        measure.join_sweeps(band, wide)
    with pytest.raises(MeasureError, match="different vectors"):
        measure.join_sweeps({"s_2_1": np.ones(2)})


def test_sparam_rejects_a_short_sweep():
    s11, s21, s12, s22 = flat_sparams()
    with pytest.raises(MeasureError, match="span"):
        measure.sparam_figures(FREQUENCY[:300], s11[:300], s21[:300], s12[:300], s22[:300])


def test_sparam_rejects_vectors_of_other_lengths():
    s11, s21, s12, s22 = flat_sparams()
    with pytest.raises(MeasureError, match="length"):
        measure.sparam_figures(FREQUENCY, s11, s21[:-1], s12, s22)


# noise figure

def test_noise_figure_of_a_3_db_amplifier():
    # the amplifier adds as much noise as the source gives
    density = np.sqrt(4 * measure.BOLTZMANN * 290 * 50) * np.ones(3)
    assert measure.noise_figure(np.array([2e9, 6e9, 12e9]), density) == pytest.approx([3.0103] * 3, abs=1e-3)


def test_noise_figure_counts_the_source_once():
    # three times the source's noise power added gives 6.02 dB, not the 4.77 dB of counting it in the input
    density = np.sqrt(3 * 4 * measure.BOLTZMANN * 290 * 50) * np.ones(2)
    assert measure.noise_figure(np.array([2e9, 6e9]), density) == pytest.approx([6.0206] * 2, abs=1e-3)


def write_noise_table(folder, frequency, figure_db):
    density = np.sqrt((10 ** (np.asarray(figure_db) / 10) - 1) * 4 * measure.BOLTZMANN * 290 * 50)
    lines = [" frequency inoise_spectrum onoise_spectrum"]
    lines += [f" {f:.10e} {d:.10e} {2 * d:.10e}" for f, d in zip(frequency, density)]
    (folder / "noise.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("worst_at", [2e9, 12e9])
def test_noise_bench_takes_the_worst_at_a_band_edge(monkeypatch, tmp_path, capsys, worst_at):
    frequency = np.linspace(1e9, 13e9, 49)
    figure = np.where(np.isclose(frequency, worst_at), 5.2, 4.0)
    # a worse point outside the band is left out
    figure[0] = 7.0
    write_noise_table(tmp_path, frequency, figure)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["noise"]) == 0
    printed = capsys.readouterr().out
    assert "nf_max_db = 5.2\n" in printed
    assert "nf_min_db = 4\n" in printed


@pytest.mark.parametrize("edge", [2e9, 12e9])
def test_noise_bench_fails_without_a_band_edge_on_the_grid(monkeypatch, tmp_path, edge):
    frequency = np.linspace(1e9, 13e9, 49)
    frequency = frequency[~np.isclose(frequency, edge)]
    write_noise_table(tmp_path, frequency, np.full(frequency.size, 4.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["noise"]) == 1


def test_noise_figure_rejects_a_zero_density():
    with pytest.raises(MeasureError):
        measure.noise_figure(np.array([2e9, 3e9]), np.array([1e-9, 0.0]))


# tone settling

def wake_waveform(tau=5e-9, start=30e-9, amplitude=0.2):
    time = np.linspace(0, 200e-9, 20001)
    envelope = np.where(time < start, 0.0, amplitude * (1 - np.exp(-(time - start) / tau)))
    return time, envelope * np.sin(2 * np.pi * 2e9 * time)


def test_settling_known_answer():
    time, signal = wake_waveform()
    wake, final = measure.settling(time, signal, 2e9, 20e-9, 200e-9)
    # within 1 dB once 1 - exp(-t / tau) reaches 0.891, 2.216 tau after the start
    assert wake == pytest.approx(10e-9 + 2.216 * 5e-9, abs=0.6e-9)
    assert final == pytest.approx(0.2, rel=3e-3)


def test_settling_tracks_a_slower_start():
    time, signal = wake_waveform(tau=10e-9)
    wake, _ = measure.settling(time, signal, 2e9, 20e-9, 200e-9)
    assert wake == pytest.approx(10e-9 + 2.216 * 10e-9, abs=0.6e-9)


def test_settling_sees_a_late_dip():
    time, signal = wake_waveform()
    signal = np.where((time > 120e-9) & (time < 125e-9), signal * 0.5, signal)
    wake, _ = measure.settling(time, signal, 2e9, 20e-9, 200e-9)
    assert wake == pytest.approx(105e-9, abs=0.6e-9)


def test_settling_fails_on_a_run_that_never_settles():
    time = np.linspace(0, 200e-9, 20001)
    signal = np.sin(2 * np.pi * 2e9 * time) * (time / 200e-9) ** 4
    signal[-200:] *= 0.1
    with pytest.raises(MeasureError, match="never settles"):
        measure.settling(time, signal, 2e9, 20e-9, 200e-9)


def test_settling_fails_on_a_short_waveform():
    time, signal = wake_waveform()
    with pytest.raises(MeasureError, match="cover"):
        measure.settling(time[:5000], signal[:5000], 2e9, 20e-9, 200e-9)


def wake_with_baseline(tau=10e-9, start=30e-9, step=0.3, amplitude=0.13):
    """A tone that settles at once after start, on a mean that steps to step times the tone's
    amplitude and decays with tau."""
    time, signal = wake_waveform(tau=0.1e-9, start=start, amplitude=amplitude)
    mean = np.where(time < start, 0.0, step * amplitude * np.exp(-(time - start) / tau))
    return time, signal + mean


def test_baseline_settling_known_answer():
    time, signal = wake_with_baseline()
    # within a tenth once 0.3 exp(-t / tau) reaches 0.1, tau ln 3 after the start, to the next period
    expected = 10e-9 + 10e-9 * math.log(3)
    settled = measure.baseline_settling(time, signal, 2e9, 20e-9, 200e-9)
    assert expected <= settled <= expected + 0.75e-9


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_baseline_settling_takes_either_sign(step):
    time, signal = wake_with_baseline(tau=20e-9, step=step)
    settled = measure.baseline_settling(time, signal, 2e9, 20e-9, 200e-9)
    assert settled == pytest.approx(10e-9 + 20e-9 * math.log(3), abs=0.75e-9)


def test_baseline_settling_fails_when_the_mean_never_settles():
    time, signal = wake_with_baseline()
    # the mean drifts by half the tone's amplitude every 10 ns from 170 ns to the end
    signal = signal + np.where(time > 170e-9, 0.5 * 0.13 * (time - 170e-9) / 10e-9, 0.0)
    with pytest.raises(MeasureError, match="never settles"):
        measure.baseline_settling(time, signal, 2e9, 20e-9, 200e-9)


def test_baseline_settling_fails_on_a_short_or_silent_waveform():
    time, signal = wake_with_baseline()
    with pytest.raises(MeasureError, match="cover"):
        measure.baseline_settling(time[:5000], signal[:5000], 2e9, 20e-9, 200e-9)
    with pytest.raises(MeasureError, match="no final amplitude"):
        measure.baseline_settling(time, np.zeros(time.size), 2e9, 20e-9, 200e-9)


def test_wake_bench_fails_without_the_output(monkeypatch, tmp_path):
    time, signal = wake_with_baseline()
    lines = [" time v(xdut.xbt.vb1f)"] + [f" {t:.10e} {v:.10e}" for t, v in zip(time[::10], signal[::10])]
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["wake"]) == 1


def test_settle_time_of_a_level():
    time = np.linspace(0, 100e-9, 10001)
    level = np.where(time < 20e-9, 0.0, 0.9 * (1 - np.exp(-(time - 20e-9) / 4e-9)))
    # within 1 % after ln(100) time constants
    assert measure.settle_time(time, level, 20e-9) == pytest.approx(4e-9 * math.log(100), abs=0.05e-9)


def test_average_known_answer():
    time = np.linspace(0, 10e-9, 101)
    assert measure.average(time, 2 * time / 10e-9, 0, 10e-9) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        measure.average(time, time, 20e-9, 30e-9)


# compression

def test_compression_point_known_answer():
    powers = [-30, -20, -10, -5, 0]
    gains = [10.0, 10.0, 10.0, 9.5, 8.5]
    assert measure.compression_point(powers, gains) == pytest.approx(-2.5)


def test_compression_point_takes_the_first_crossing():
    powers = [-30, -20, -10, -5, 0]
    assert measure.compression_point(powers, [10.0, 9.0, 9.6, 8.0, 7.0]) == pytest.approx(-20.0)


STEP_POWERS = [-30, -20, -14, -10, -8, -6, -4]


def compressing_amplifier(power_dbm, gain_db=11.7, p1db_dbm=-7.3):
    """Gain of an amplifier whose gain falls as the square of the input amplitude."""
    amplitude = 10 ** (np.asarray(power_dbm, float) / 20)
    knee = 10 ** (p1db_dbm / 20)
    return gain_db + 20 * np.log10(1 - (1 - 10 ** (-1 / 20)) * (amplitude / knee) ** 2)


def stepped_tone(powers=STEP_POWERS, periods=9, offset=0.0):
    """Source and output of a stepped 6 GHz tone; the output takes two periods to settle to each step."""
    frequency, period = 6e9, 1 / 6e9
    time = np.arange(0, len(powers) * periods * period + 1e-15, 2e-12)
    step = np.minimum((time / period + offset) // periods, len(powers) - 1).astype(int)
    source_amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(powers, float) / 10))
    gain = 10 ** (compressing_amplifier(powers) / 20)
    since = time - (step - offset) * periods * period
    settle = np.where(since < 2 * period, 0.7, 1.0)
    source = source_amplitude[step] * np.sin(2 * np.pi * frequency * time)
    output = -settle * gain[step] * source_amplitude[step] / 2 * np.sin(2 * np.pi * frequency * (time - 150e-12))
    return time, source, output


def test_stepped_gain_known_answer():
    time, source, output = stepped_tone()
    powers, gains = measure.stepped_gain(time, source, output, 6e9)
    assert powers == pytest.approx(STEP_POWERS, abs=0.01)
    assert gains == pytest.approx(compressing_amplifier(STEP_POWERS), abs=2e-3)
    # the straight line between -8 and -6 dBm crosses 1 dB down 0.1 dB below the curve's -7.3 dBm
    assert measure.compression_point(powers, gains) == pytest.approx(-7.40, abs=0.02)


def test_stepped_gain_fails_on_a_step_off_the_periods():
    time, source, output = stepped_tone(offset=0.5)
    with pytest.raises(MeasureError, match="shorter than"):
        measure.stepped_gain(time, source, output, 6e9)


def write_compression_table(folder, time, source, output):
    lines = [" time v(rfout) v(src)"] + [f" {t:.10e} {o:.10e} {v:.10e}" for t, v, o in zip(time, source, output)]
    (folder / "compression.txt").write_text("\n".join(lines) + "\n")


def test_compression_bench_prints_its_figures(monkeypatch, tmp_path, capsys):
    write_compression_table(tmp_path, *stepped_tone())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["compression"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["p1db_in_dbm"]) == pytest.approx(-7.40, abs=0.02)
    assert float(printed["small_signal_gain_db"]) == pytest.approx(compressing_amplifier(-30), abs=2e-3)


def test_compression_bench_fails_on_a_garbled_or_incomplete_table(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, source, output = stepped_tone()
    write_compression_table(tmp_path, time, source, output)
    text = (tmp_path / "compression.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "compression.txt").write_text("\n".join(text) + "\n")
    assert measure.main(["compression"]) == 1

    # a run cut short in its last step
    keep = time < time[-1] - 1e-9
    write_compression_table(tmp_path, time[keep], source[keep], output[keep])
    assert measure.main(["compression"]) == 1

    # the source's column missing
    (tmp_path / "compression.txt").write_text("\n".join(f" {t:.10e} {o:.10e}" for t, o in zip(time, output)))
    assert measure.main(["compression"]) == 1


def test_compression_point_rejects_a_sweep_that_never_compresses():
    with pytest.raises(MeasureError):
        measure.compression_point([-30, -20, -10], [10.0, 10.0, 9.8])
    with pytest.raises(MeasureError):
        measure.compression_point([-10, -20, -30], [10.0, 9.0, 8.0])


# loop gain

def two_pole_loop(frequency):
    return 100.0 / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / 1e8))


def test_loop_gain_recovers_the_loop_from_both_injections():
    frequency = np.logspace(3, 10, 700)
    loop, ratio = two_pole_loop(frequency), 0.3
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    recovered = measure.loop_gain(np.ones_like(tv), -tv, np.ones_like(ti), -ti)
    assert np.allclose(recovered, loop)


def test_phase_margin_known_answer():
    frequency = np.logspace(3, 10, 2000)
    low, high = 1e6, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole_loop(middle)) > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 1e6) + math.atan(low / 1e8))
    margin, crossing = measure.phase_margin(frequency, two_pole_loop(frequency))
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossing == pytest.approx(low, rel=0.01)


def test_phase_margin_rejects_positive_feedback_and_no_crossing():
    frequency = np.logspace(3, 10, 200)
    with pytest.raises(MeasureError, match="negative"):
        measure.phase_margin(frequency, -two_pole_loop(frequency))
    with pytest.raises(MeasureError, match="unity"):
        measure.phase_margin(frequency, two_pole_loop(frequency) / 1e4)


# device stress

NETLIST = """
.subckt cell b c vss
XQ1 c b e vss npn13G2 Nx=1
XR1 e vss vss rppd w=1u l=1u
.ends cell
.subckt top in out vss
X1 in mid vss cell
X2 mid out vss cell
.ends top
XDUT a y 0 top
"""


def test_bipolar_terminals_follow_the_hierarchy():
    found = measure.bipolar_terminals(NETLIST)
    assert found == [("xdut.x1.xq1", "xdut.mid", "a", "xdut.x1.e"), ("xdut.x2.xq1", "y", "xdut.mid", "xdut.x2.e")]


def test_bipolar_terminals_reject_a_wrong_port_count():
    with pytest.raises(MeasureError, match="ports"):
        measure.bipolar_terminals(NETLIST.replace("X2 mid out vss cell", "X2 mid out cell"))


def keep_list(script):
    """The nodes that a save script puts in keep, in order."""
    nodes = []
    for row in script.splitlines():
        if row.startswith("set keep = ("):
            nodes += [word for word in row.split("(", 1)[1].rstrip(" )").split() if word != "$keep"]
    return nodes


def test_save_script_keeps_every_device_terminal_and_the_nets():
    script = measure.save_script(NETLIST, ["XDUT.Mid", "vcc"], per_line=2)
    assert script.startswith("*ng_script\n.control\n") and script.endswith(".endc\n")
    assert keep_list(script) == ["a", "vcc", "xdut.mid", "xdut.x1.e", "xdut.x2.e", "y"]
    # every line after the first appends to the list instead of replacing it
    assert script.count("( $keep ") == 2


def test_save_script_adds_mos_terminals_on_request():
    netlist = NETLIST.replace("XR1 e vss vss rppd w=1u l=1u", "XM1 e b vss vss sg13_hv_nmos w=1u l=1u")
    assert "xdut.x1.e" in keep_list(measure.save_script(netlist, [], (("sg13_hv_nmos", 4),)))
    with pytest.raises(MeasureError, match="no sg13_hv_pmos"):
        measure.save_script(netlist, [], (("npn13g2", 3), ("sg13_hv_pmos", 4)))


def test_save_script_fails_on_a_netlist_without_the_device():
    with pytest.raises(MeasureError, match="no npn13g2"):
        measure.save_script("XDUT a b 0 top\n", ["a"])


@pytest.mark.parametrize("order", [0, 1])
def test_junction_stress_picks_the_worst_device_in_either_order(order):
    vectors = {"time": np.array([0.0, 1e-9, 2e-9]),
               "c1": np.array([1.0, 1.2, 1.1]), "e1": np.zeros(3), "b1": np.array([0.8, 0.8, -0.3]),
               "c2": np.array([1.0, 1.6, 1.0]), "e2": np.array([0.1, 0.1, 0.1]), "b2": np.array([0.9, 0.9, 0.9])}
    devices = [("q1", "c1", "b1", "e1"), ("q2", "c2", "b2", "e2")]
    if order:
        devices.reverse()
    (vce, vce_path), (vbe, vbe_path) = measure.junction_stress(vectors, devices)
    assert (vce, vce_path) == (pytest.approx(1.5), "q2")
    assert (vbe, vbe_path) == (pytest.approx(0.3), "q1")


def test_junction_stress_fails_on_a_missing_node():
    with pytest.raises(MeasureError, match="no vector"):
        measure.junction_stress({"c1": np.ones(2)}, [("q1", "c1", "b1", "e1")])


@pytest.mark.parametrize("order", [0, 1])
def test_forward_base_collector_picks_the_worst_device_in_either_order(order):
    vectors = {"time": np.array([0.0, 10e-9, 20e-9, 30e-9]),
               "v(c1)": np.array([0.0, 0.2, 1.0, 1.0]), "v(b1)": np.array([0.9, 0.6, 0.9, 0.85]),
               "v(c2)": np.array([0.0, 1.6, 1.6, 1.2]), "v(b2)": np.array([0.5, 1.6, 1.6, 1.5])}
    devices = [("q1", "c1", "b1", "e1"), ("q2", "c2", "b2", "e2")]
    if order:
        devices.reverse()
    # before 10 ns q1 is forward by 0.9 V, which the start must leave out
    assert measure.forward_base_collector(vectors, devices, start=10e-9) == (pytest.approx(0.4), "q1")
    assert measure.forward_base_collector(vectors, devices, start=20e-9) == (pytest.approx(0.3), "q2")


def test_forward_base_collector_keeps_its_sign():
    vectors = {"time": np.array([0.0, 1e-9]), "c": np.array([1.5, 1.5]), "b": np.array([0.8, 0.9])}
    assert measure.forward_base_collector(vectors, [("q", "c", "b", "0")])[0] == pytest.approx(-0.6)


def test_forward_base_collector_fails_on_a_missing_node_or_a_short_run():
    vectors = {"time": np.array([0.0, 1e-9]), "c": np.ones(2)}
    with pytest.raises(MeasureError, match="no vector"):
        measure.forward_base_collector(vectors, [("q", "c", "b", "0")])
    with pytest.raises(MeasureError, match="fewer than two"):
        measure.forward_base_collector(vectors, [("q", "c", "c", "0")], start=5e-9)
    with pytest.raises(MeasureError, match="no bipolar"):
        measure.forward_base_collector(vectors, [])


def test_forward_base_collector_stops_where_asked():
    vectors = {"time": np.array([0.0, 10e-9, 20e-9, 30e-9]),
               "c": np.array([1.0, 1.0, 1.0, 0.0]), "b": np.array([1.2, 1.3, 1.2, 1.2])}
    # the 1.2 V forward bias at 30 ns lies past the stop
    assert measure.forward_base_collector(vectors, [("q", "c", "b", "0")], 0.0, 20e-9)[0] == pytest.approx(0.3)


@pytest.mark.parametrize("order", [0, 1])
def test_least_terminal_picks_the_lowest_node_in_the_window_in_either_order(order):
    vectors = {"time": np.array([0.0, 10e-9, 20e-9, 30e-9]),
               "c1": np.array([-0.5, 0.3, 0.2, 0.3]), "b1": np.array([0.0, -0.05, 0.1, 0.1]),
               "c2": np.array([0.2, 0.2, -0.12, 0.4]), "b2": np.array([0.1, 0.1, 0.1, 0.1])}
    devices = [("q1", "c1", "b1", "0"), ("q2", "c2", "b2", "0")]
    if order:
        devices.reverse()
    # c1 at -0.5 V before 10 ns lies outside the window
    assert measure.least_terminal(vectors, devices, 10e-9, 30e-9) == (pytest.approx(-0.12), "c2")
    assert measure.least_terminal(vectors, devices, 0.0, 10e-9) == (pytest.approx(-0.5), "c1")


def test_least_terminal_keeps_its_sign_and_refuses_missing_input():
    vectors = {"time": np.array([0.0, 1e-9]), "c": np.array([0.7, 0.6]), "b": np.array([-0.2, 0.9])}
    assert measure.least_terminal(vectors, [("q", "c", "b", "0")], 0.0, None) == (pytest.approx(-0.2), "b")
    assert measure.least_terminal(vectors, [("q", "c", "c", "0")], 0.0, None) == (pytest.approx(0.6), "c")
    with pytest.raises(MeasureError, match="no vector"):
        measure.least_terminal(vectors, [("q", "c", "e", "c")], 0.0, None)
    with pytest.raises(MeasureError, match="fewer than two"):
        measure.least_terminal(vectors, [("q", "c", "b", "0")], 2e-9, None)
    with pytest.raises(MeasureError, match="no bipolar"):
        measure.least_terminal(vectors, [], 0.0, None)


def test_lost_reference_settles_on_the_sense_or_on_the_line():
    time = np.linspace(0.0, 1e-6, 11)
    supply = np.full(11, 2.6)
    sense = np.array([0, 0, 0, 0, 0, 0, 0, 2.6, 2.6, 2.6, 2.6])
    far_line = np.full(11, 2.5)
    assert measure.lost_reference_settled(time, sense, supply, far_line, 1.3) == pytest.approx(0.7e-6)

    # the line reaching within 10 mV of the supply first settles it at 400 ns
    line = np.array([1.8, 2.2, 2.4, 2.55, 2.595, 2.6, 2.6, 2.6, 2.6, 2.6, 2.6])
    assert measure.lost_reference_settled(time, sense, supply, line, 1.3) == pytest.approx(0.4e-6)

    # a line above the supply counts, a sense just under the level does not
    assert measure.lost_reference_settled(time, sense * 0.49, supply, far_line + 0.2, 1.3) == pytest.approx(0.0)


def test_lost_reference_that_never_settles_fails():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(MeasureError, match="before the state has settled"):
        measure.lost_reference_settled(time, np.zeros(11), np.full(11, 2.6), np.full(11, 2.58), 1.3)


@pytest.mark.parametrize("order", [0, 1])
def test_mos_junction_forward_picks_the_worst_device_in_either_order(order):
    vectors = {"time": np.array([0.0, 10e-9, 20e-9]),
               "d1": np.array([0.0, -0.2, 0.5]), "s1": np.zeros(3), "b1": np.zeros(3),
               "d2": np.array([1.0, 1.0, 1.0]), "s2": np.array([1.8, 2.5, 1.8]), "w2": np.array([1.0, 2.0, 2.5]),
               "d3": np.full(3, 0.9), "s3": np.full(3, 0.5), "w3": np.full(3, 0.5)}
    nmos = [("m1", "d1", "g", "s1", "b1")]
    pmos = [("m2", "d2", "g", "s2", "w2"), ("m3", "d3", "g", "s3", "w3")][::-1 if order else 1]
    # the pMOS source 0.8 V above its well at the start outweighs the other drain 0.4 V above its well
    assert measure.mos_junction_forward(vectors, nmos, pmos) == (pytest.approx(0.8), "m2")
    # from 10 ns on, the pMOS sources are at most 0.5 V over their wells and the nMOS drain wins
    vectors["d1"][1] = -0.6
    assert measure.mos_junction_forward(vectors, nmos, pmos, start=10e-9) == (pytest.approx(0.6), "m1")


def test_mos_junction_forward_keeps_the_sign_of_each_kind():
    vectors = {"time": np.array([0.0, 1e-9]), "d": np.array([0.3, 0.3]), "s": np.array([0.1, 0.1])}
    # a body on ground under a drain and source above it is reverse-biased for an nMOS
    assert measure.mos_junction_forward(vectors, [("m", "d", "g", "s", "0")], [])[0] == pytest.approx(-0.1)
    # the same terminals over a grounded well are forward-biased for a pMOS
    assert measure.mos_junction_forward(vectors, [], [("m", "d", "g", "s", "0")])[0] == pytest.approx(0.3)


def test_mos_junction_forward_fails_on_missing_input():
    vectors = {"time": np.array([0.0, 1e-9]), "d": np.ones(2), "s": np.ones(2)}
    with pytest.raises(MeasureError, match="no vector"):
        measure.mos_junction_forward(vectors, [("m", "d", "g", "s", "w")], [])
    with pytest.raises(MeasureError, match="no MOS"):
        measure.mos_junction_forward(vectors, [], [])
    with pytest.raises(MeasureError, match="fewer than two"):
        measure.mos_junction_forward(vectors, [("m", "d", "g", "s", "0")], [], start=2e-9)


def test_power_up_settles_when_every_level_stays_within_tolerance():
    time = np.linspace(0.0, 3e-6, 31)
    supply = np.minimum(time / 1e-6, 1.0) * 2.5
    bias = np.where(time < 1.5e-6, 0.5, 0.87)
    assert measure.power_up_settled(time, [supply], 1e-6) == pytest.approx(1e-6)
    # the bias steps at 1.5 us, so the state settles at that sample and not before
    assert measure.power_up_settled(time, [supply, bias], 1e-6) == pytest.approx(1.5e-6)
    assert measure.power_up_settled(time, [bias, supply], 1e-6) == pytest.approx(1.5e-6)


def test_power_up_that_has_not_settled_fails():
    time = np.linspace(0.0, 3e-6, 31)
    late = np.where(time < 2.9e-6, 0.0, 1.0)
    with pytest.raises(MeasureError, match="before it has settled"):
        measure.power_up_settled(time, [late], 1e-6)
    with pytest.raises(MeasureError, match="no waveform"):
        measure.power_up_settled(time, [], 1e-6)


# waveform files

def test_read_table_pairs_complex_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" frequency s_2_1 s_2_1 v(a)\n 1e9 0.5 -0.5 2.0\n 2e9 0.25 0.0 3.0\n")
    table = measure.read_table(path)
    assert table["s_2_1"][0] == pytest.approx(0.5 - 0.5j)
    assert table["v(a)"][1] == pytest.approx(3.0)


def test_read_table_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 1.0\n 1e-9 nonsense\n")
    with pytest.raises(MeasureError, match="unreadable"):
        measure.read_table(garbled)


def write_raw(path, names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, "<f8").tobytes())


def test_read_raw_known_answer(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "V(A)", "xdut.b"], [[0.0, 1.0, 2.0], [1e-9, 1.5, 2.5]])
    vectors = measure.read_raw(path)
    assert vectors["v(a)"][1] == pytest.approx(1.5)
    assert vectors["xdut.b"][0] == pytest.approx(2.0)


def test_read_raw_rejects_a_cut_file(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "a"], [[0.0, 1.0], [1e-9, 1.5]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="cut short"):
        measure.read_raw(path)


@pytest.mark.parametrize("command", sorted(measure.COMMANDS))
def test_every_command_fails_on_an_empty_folder(monkeypatch, tmp_path, command):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main([command]) == 1


def test_command_rejects_an_unknown_bench_and_a_missing_folder(monkeypatch):
    assert measure.main(["nonsense"]) == 2
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["wake"]) == 1


def test_loop_at_stopper_gives_the_return_ratio():
    # node A: admittance ya, fed -gm vB by the loop; node B: admittance yb; stopper g from A to B
    frequency = np.logspace(5, 10, 50)
    ya, yb, g, gm = 1e-4 + 2j * np.pi * frequency * 1e-12, 1e-5 + 2j * np.pi * frequency * 0.2e-12, 1 / 1100.0, 5e-2
    expected = gm * g / (ya * (g + yb) + g * yb)
    values = {}
    for name, injected in (("a", [1, 0]), ("b", [0, 1])):
        volts = np.array([np.linalg.solve([[ya[k] + g, gm - g], [-g, yb[k] + g]], injected) for k in range(frequency.size)])
        values[name] = volts
    loop = measure.loop_at_stopper(values["a"][:, 0], values["a"][:, 1], values["b"][:, 0], values["b"][:, 1],
                                   np.full(frequency.size, g, complex))
    assert np.allclose(loop, expected, rtol=1e-6)


# supply current with pd floating

def test_supply_current_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    # 40 uA drawn until 150 ns, 2 uA after, as ngspice signs a drawn current
    current = np.where(time < 150e-9, -40e-6, -2e-6)
    assert measure.supply_current_ua(time, current, 200e-9) == pytest.approx(2.0, rel=1e-6)
    # a window that reaches back into the entry sees the larger current
    assert measure.supply_current_ua(time, current, 100e-9) == pytest.approx((40 * 50 + 2 * 850) / 900, rel=0.01)


def test_supply_current_keeps_its_sign():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.supply_current_ua(time, np.full(time.size, 3e-6), 200e-9) == pytest.approx(-3.0)


def test_supply_current_rejects_a_short_run():
    time = np.linspace(0, 250e-9, 251)
    with pytest.raises(MeasureError, match="short"):
        measure.supply_current_ua(time, np.full(time.size, -1e-6), 200e-9)


def write_float_table(folder, rows):
    lines = [" time i(vsup) v(pd) v(xdut.vccs)"] + [" ".join(f"{value:g}" for value in row) for row in rows]
    (folder / "powerdown_float.txt").write_text("\n".join(lines) + "\n")


def test_powerdown_float_bench_prints_its_figures(monkeypatch, tmp_path, capsys):
    rows = [(step * 1e-9, -5e-6 if step < 200 else -0.5e-6, min(2.5, step * 0.02), 0.0) for step in range(0, 1001, 5)]
    write_float_table(tmp_path, rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["powerdown_float"]) == 0
    printed = capsys.readouterr().out
    assert "idd_float_ua = 0.5" in printed
    assert "pd_final_v = 2.5" in printed


def test_powerdown_float_bench_fails_on_a_garbled_table(monkeypatch, tmp_path):
    write_float_table(tmp_path, [(0.0, -1e-6, 0.0, 0.0), (1e-6, -1e-6, 2.5, 0.0)])
    text = (tmp_path / "powerdown_float.txt").read_text().replace("2.5", "nan?")
    (tmp_path / "powerdown_float.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["powerdown_float"]) == 1


def test_powerdown_float_bench_fails_without_the_supply_current(monkeypatch, tmp_path):
    (tmp_path / "powerdown_float.txt").write_text(" time v(pd)\n 0 0\n 1e-6 2.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["powerdown_float"]) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_operating_headroom_picks_the_worst_device_in_either_order(order):
    point = {"c1": np.array([1.9]), "b1": np.array([0.9]), "e1": np.array([0.1]),
             "c2": np.array([0.8]), "b2": np.array([1.3]), "e2": np.array([0.2])}
    devices = [("q1", "c1", "b1", "e1"), ("q2", "c2", "b2", "e2")]
    if order:
        devices.reverse()
    (least, least_path), (forward, forward_path) = measure.operating_headroom(point, devices)
    assert (least, least_path) == (pytest.approx(0.6), "q2")
    assert (forward, forward_path) == (pytest.approx(0.5), "q2")


def test_operating_headroom_leaves_out_a_tied_dummy_only():
    point = {"c1": np.array([1.9]), "b1": np.array([0.9]), "e1": np.array([0.1])}
    devices = [("q1", "c1", "b1", "e1"), ("dummy", "0", "0", "0")]
    (least, least_path), (forward, _) = measure.operating_headroom(point, devices)
    assert (least, least_path) == (pytest.approx(1.8), "q1")
    assert forward == pytest.approx(-1.0)
    # a device with its base tied to its emitter still conducts leakage and is kept
    (least, least_path), _ = measure.operating_headroom(point, devices + [("off", "e1", "0", "0")])
    assert (least, least_path) == (pytest.approx(0.1), "off")


def test_operating_headroom_fails_on_dummies_alone_or_a_missing_node():
    with pytest.raises(MeasureError, match="distinct"):
        measure.operating_headroom({}, [("dummy", "0", "0", "0")])
    with pytest.raises(MeasureError, match="no vector"):
        measure.operating_headroom({"c1": np.ones(1)}, [("q1", "c1", "b1", "e1")])


# block bench measurements

def test_value_at_interpolates_and_refuses_outside():
    time, signal = np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 2.0, 4.0])
    assert measure.value_at(time, signal, 1.5e-9) == pytest.approx(3.0)
    with pytest.raises(MeasureError, match="outside"):
        measure.value_at(time, signal, 3e-9)


def test_crossing_takes_the_edge_asked_for_after_a_time():
    time = np.linspace(0, 40e-9, 401)
    signal = np.interp(time, [0, 10e-9, 20e-9, 30e-9, 40e-9], [0.0, 2.0, 0.0, 2.0, 2.0])
    assert measure.crossing(time, signal, 0.5, "rise") == pytest.approx(2.5e-9, abs=1e-12)
    assert measure.crossing(time, signal, 0.5, "fall") == pytest.approx(17.5e-9, abs=1e-12)
    assert measure.crossing(time, signal, 0.5, "rise", 5e-9) == pytest.approx(22.5e-9, abs=1e-12)
    with pytest.raises(MeasureError, match="no rise"):
        measure.crossing(time, signal, 3.0, "rise")
    with pytest.raises(MeasureError, match="edge"):
        measure.crossing(time, signal, 0.5, "up")


def test_extreme_and_settling_known_answers():
    time = np.linspace(0, 100e-9, 10001)
    signal = np.where(time < 5e-9, 0.0, 1.0 - np.exp(-(time - 5e-9) / 4e-9))
    assert measure.extreme(time, signal, 0, 5e-9, "max") == pytest.approx(0.0)
    assert measure.extreme(time, signal, 0, 100e-9, "max") == pytest.approx(1.0, abs=1e-9)
    assert measure.extreme(time, signal, 10e-9, 100e-9, "min") == pytest.approx(1 - math.exp(-1.25), abs=1e-4)
    with pytest.raises(MeasureError, match="no points"):
        measure.extreme(time, signal, 200e-9, 300e-9, "max")
    settled = measure.settle_time(time, signal, 5e-9, final_window=5e-9, stop=95e-9)
    assert settled == pytest.approx(4e-9 * math.log(100), abs=2e-11)
    with pytest.raises(MeasureError, match="extreme"):
        measure.extreme(time, signal, 0, 5e-9, "mx")
    with pytest.raises(MeasureError, match="never settles"):
        measure.settle_time(time, signal, 5e-9, final_window=2e-9, stop=6e-9)


@pytest.mark.parametrize("up, down", [(1.3, 1.1), (1.1, 1.3)])
def test_pd_trip_levels_take_each_edge_in_either_order(up, down):
    time = np.linspace(0, 800e-9, 8001)
    pd = np.interp(time, [0, 400e-9, 800e-9], [0.0, 2.5, 0.0])
    level = np.where(time < 400e-9, up, down)
    enable = np.where(pd > level, 0.0, 2.5)
    # a glitch while pd is still low must not count
    enable[10:20] = 0.0
    rising, falling = measure.pd_trip_levels(time, pd, enable, np.full(time.size, 2.5))
    assert rising == pytest.approx(up, abs=2e-3)
    assert falling == pytest.approx(down, abs=2e-3)


def test_pd_trip_levels_fail_when_the_enable_never_moves():
    time = np.linspace(0, 800e-9, 801)
    pd = np.interp(time, [0, 400e-9, 800e-9], [0.0, 2.5, 0.0])
    with pytest.raises(MeasureError, match="no fall"):
        measure.pd_trip_levels(time, pd, np.full(time.size, 2.5), np.full(time.size, 2.5))
    with pytest.raises(MeasureError, match="never starts low"):
        measure.pd_trip_levels(time, pd + 1.0, np.full(time.size, 2.5), np.full(time.size, 2.5))


def pd_switch_table(vb1=0.866, vb2=1.68, pin_after=1.95):
    time = np.linspace(0, 920e-9, 9201)

    def ramp(points, levels):
        return np.interp(time, np.array(points) * 1e-9, levels)

    table = {
        "time": time,
        "v(supply_main)": ramp([0, 20, 920], [0, 2.5, 2.5]),
        "v(xmain.pd)": ramp([0, 500, 500.2, 800, 800.2, 920], [0, 0, 2.5, 2.5, 0, 0]),
        "v(xmain.vcc)": ramp([0, 920], [2.5, 2.5]),
        "v(xmain.vccs)": ramp([0, 505, 525, 810, 840, 920], [2.46, 2.46, 0, 0, 2.46, 2.46]),
        "i(vmain)": ramp([0, 500, 520, 920], [-18e-3, -18e-3, -0.5e-6, -0.5e-6]),
        "v(iref_main)": ramp([0, 500, 520, 800, 820, 860, 920], [1.87, 1.87, 1.83, 1.83, pin_after, 1.87, 1.87]),
        "v(xmain.irefm)": ramp([0, 920], [1.85, 1.85]),
        "v(xmain.xdut.clamp_gate)": ramp([0, 560, 561, 800, 801, 920], [0, 0, 2.5, 2.5, 0, 0]),
        "v(xmain.vb1)": ramp([0, 600, 601, 700, 701, 795, 796, 920], [vb1, vb1, 0, 0, 2e-3, 2e-3, 0, vb1]),
        "v(xmain.vb2)": ramp([0, 600, 601, 700, 701, 795, 796, 920], [vb2, vb2, 0, 0, 1e-3, 1e-3, 0, vb2]),
        "v(xnoref.vccs)": ramp([0, 920], [0.01, 0.01]),
        "v(xfloat.vccs)": ramp([0, 920], [0.0, 0.0]),
    }
    return table


def test_pd_switch_figures_known_answers():
    figures = measure.pd_switch_figures(pd_switch_table())
    assert figures["vccs_drop_mv"] == pytest.approx(40.0)
    assert figures["ivcc_on_ma"] == pytest.approx(18.0)
    assert figures["pass_drop_mv"] == pytest.approx(20.0)
    entry = 500.1
    assert figures["t_off_ns"] == pytest.approx(505 + 20 * 2.36 / 2.46 - entry, abs=1e-3)
    assert figures["order_ok"] == 1.0
    assert figures["order_margin_ns"] == pytest.approx(560.2 - (505 + 20 * 2.16 / 2.46), abs=1e-3)
    assert figures["idd_pd_ua"] == pytest.approx(0.5, rel=1e-6)
    assert figures["vb_pd_mv"] == pytest.approx(2.0)
    assert figures["t_vccs_ns"] == pytest.approx(810 + 27 - 800.1, abs=1e-3)
    assert figures["t_ramp_ns"] == pytest.approx(24.0, abs=1e-3)
    assert figures["pin_step_v"] == pytest.approx(0.12)
    assert figures["noiref_vccs_v"] == pytest.approx(0.01)


@pytest.mark.parametrize("vb1, vb2, expected", [(0.866, 1.68, 2.0), (0.9, 1.7, 2.0)])
def test_pd_switch_takes_the_higher_bias_and_either_pin_step(vb1, vb2, expected):
    table = pd_switch_table(vb1, vb2)
    table["v(xmain.vb2)"] = np.where(table["v(xmain.vb2)"] == 1e-3, 3e-3, table["v(xmain.vb2)"])
    assert measure.pd_switch_figures(table)["vb_pd_mv"] == pytest.approx(3.0)
    assert measure.pd_switch_figures(pd_switch_table(vb1, vb2))["vb_pd_mv"] == pytest.approx(expected)
    assert measure.pd_switch_figures(pd_switch_table(pin_after=1.70))["pin_step_v"] == pytest.approx(0.13)


def test_pd_switch_order_fails_when_the_clamps_close_first():
    table = pd_switch_table()
    table["v(xmain.xdut.clamp_gate)"] = np.interp(table["time"], np.array([0, 510, 511, 920]) * 1e-9, [0, 0, 2.5, 2.5])
    assert measure.pd_switch_figures(table)["order_ok"] == 0.0


def test_pd_switch_refuses_a_missing_waveform():
    table = pd_switch_table()
    del table["v(xnoref.vccs)"]
    with pytest.raises(MeasureError, match="no vector"):
        measure.pd_switch_figures(table)


def mirror_inputs(reference_peak=0.9, stack_peak=0.8):
    point = {"i(vcollector)": np.array([-16e-3]), "i(vccs)": np.array([-2.3e-3]), "vb1": np.array([0.87]),
             "vb2": np.array([1.67]), "xcell1.casc": np.array([0.79]), "iref": np.array([1.81])}
    time = np.linspace(0, 400e-9, 4001)
    settle = np.where(time < 5e-9, 0.0, 1.0 - np.exp(-(time - 5e-9) / 3e-9))
    wake = {"time": time, "v(bypass)": 0.87 * settle, "v(vb2)": 1.67 * settle,
            "v(xdut.ref_collector)": reference_peak * settle, "v(xdut.ref_emitter)": 0.0 * settle,
            "v(xdut.ref_base)": 0.85 * settle, "v(xdut.stack_emitter)": (1.67 - stack_peak) * settle}
    return point, wake


@pytest.mark.parametrize("reference_peak, stack_peak", [(0.9, 0.8), (0.8, 0.9)])
def test_mirror_figures_known_answers_in_either_order(reference_peak, stack_peak):
    figures = measure.mirror_figures(*mirror_inputs(reference_peak, stack_peak))
    assert figures["icells_ma"] == pytest.approx(16.0)
    assert figures["ibias_ma"] == pytest.approx(2.3)
    assert figures["vcascode_v"] == pytest.approx(0.79)
    assert figures["wake_vb1_ns"] == pytest.approx(3 * math.log(100), abs=0.2)
    assert figures["vce_max_v"] == pytest.approx(0.9, abs=1e-6)


def test_mirror_figures_refuse_a_missing_waveform():
    point, wake = mirror_inputs()
    del wake["v(xdut.stack_emitter)"]
    with pytest.raises(MeasureError, match="no vector"):
        measure.mirror_figures(point, wake)


def gain_cell_inputs(gm=0.045, cin=116e-15):
    frequency = np.arange(1, 13) * 1e9
    omega = 2 * np.pi * frequency
    base = {"frequency": frequency, "y11": 2e-4 * (frequency / 6e9) ** 2 + 1j * omega * cin,
            "y21": gm * np.exp(-1j * omega * 5e-12)}
    collector = {"frequency": frequency, "y12": -1j * omega * 0.5e-15, "y22": 3e-5 + 1j * omega * 45e-15}
    sweep = np.logspace(7, np.log10(60e9), 50)
    output = {"frequency": sweep, "y22": 3e-5 - 1e-6 * np.exp(-((np.log10(sweep) - 8) ** 2)) + 1j * sweep * 1e-13}
    noise = {"frequency": np.array([2e9, 2.001e9]),
             "inoise_spectrum": np.sqrt(4 * 1.380649e-23 * 290 * 26.0) * np.ones(2)}
    point = {"i(v.xdut.vsense)": np.array([3.94e-3]), "c": np.array([1.54]), "xdut.xg4.casc": np.array([0.80]),
             "xdut.vb2": np.array([1.68]), "b": np.array([0.87]), "xdut.xg4.e1": np.array([0.06])}
    devices = [("xdut.xg4.xqe1", "xdut.xg4.casc", "b", "xdut.xg4.e1"),
               ("xdut.xg4.x37", "c", "xdut.vb2", "xdut.xg4.casc"), ("xdut.xg4.x24", "0", "0", "0")]
    return point, base, collector, output, noise, devices


def test_gain_cell_figures_known_answers():
    figures = measure.gain_cell_figures(*gain_cell_inputs())
    assert figures["icell_ma"] == pytest.approx(3.94)
    assert figures["gm_ms"] == pytest.approx(45.0)
    assert figures["cin_ff"] == pytest.approx(116.0)
    assert figures["gin_ms"] == pytest.approx(0.2)
    assert figures["gin12_ms"] == pytest.approx(0.8)
    assert figures["cout_ff"] == pytest.approx(45.0)
    assert figures["gout_min_ms"] == pytest.approx(0.029, abs=1e-4)
    assert figures["gout_min_ghz"] == pytest.approx(0.1, rel=0.15)
    assert figures["rn_ohm"] == pytest.approx(26.0)
    assert figures["ce_devices"] == 1.0
    assert figures["vce_min_v"] == pytest.approx(0.74)
    assert figures["vbc_fwd_max_v"] == pytest.approx(0.14)


def test_gain_cell_figures_refuse_a_missing_frequency():
    inputs = list(gain_cell_inputs())
    inputs[1] = {name: values[:5] for name, values in inputs[1].items()}
    with pytest.raises(MeasureError, match="no point at 1.2e"):
        measure.gain_cell_figures(*inputs)


# passive cells

def test_passive_figures_known_answers():
    at = 6e9
    omega = 2 * np.pi * at
    assert measure.passive_figure("resistance_ohm", 1 / 50 + 0j, at) == pytest.approx(50.0)
    assert measure.passive_figure("capacitance_ff", 1j * omega * 140e-15, at) == pytest.approx(140.0)
    assert measure.passive_figure("capacitance_pf", 1e-6 + 1j * omega * 100e-12, at) == pytest.approx(100.0)
    assert measure.passive_figure("conductance_ms", 4.5e-3 + 2e-3j, at) == pytest.approx(4.5)
    # a through of 0.9857 loses 0.125 dB, and a gain is a negative loss
    assert measure.passive_figure("loss_db", 0.9857 + 0j, at) == pytest.approx(0.1250, abs=1e-3)
    assert measure.passive_figure("loss_db", 1.1 + 0j, at) < 0


def test_passive_figure_rejects_an_unknown_kind_and_an_open_port():
    with pytest.raises(MeasureError, match="unknown"):
        measure.passive_figure("inductance_nh", 1 + 0j, 1e9)
    with pytest.raises(MeasureError, match="no current"):
        measure.passive_figure("resistance_ohm", 0j, 1e9)


def test_at_frequency_interpolates_inside_the_sweep_only():
    frequency = np.array([1e9, 2e9])
    values = np.array([1 + 1j, 3 - 1j])
    assert measure.at_frequency(frequency, values, 1.5e9) == pytest.approx(2 + 0j)
    with pytest.raises(MeasureError, match="does not reach"):
        measure.at_frequency(frequency, values, 3e9)


def write_passive_table(folder, column, rows):
    lines = [f" frequency {column} {column}"] + [f" {f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in rows]
    (folder / "passive.txt").write_text("\n".join(lines) + "\n")


def test_termination_bench_reads_the_source_current_as_drawn(monkeypatch, tmp_path, capsys):
    # ngspice gives a loaded source a negative current: 50 ohm draws -20 mA from 1 V
    write_passive_table(tmp_path, "i(vtest)", [(f, -0.02 + 0j) for f in (0.5e9, 1e9, 1.5e9)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["base_termination"]) == 0
    assert "termination_ohm = 50" in capsys.readouterr().out


def test_padding_bench_prints_its_capacitance(monkeypatch, tmp_path, capsys):
    rows = [(f, -1j * 2 * np.pi * f * 210e-15) for f in (5e9, 6e9, 7e9)]
    write_passive_table(tmp_path, "i(vtest)", rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["collector_padding"]) == 0
    assert "capacitance_ff = 210" in capsys.readouterr().out


def test_dc_block_bench_fails_on_a_table_without_s21(monkeypatch, tmp_path):
    write_passive_table(tmp_path, "i(vtest)", [(f, 1 + 0j) for f in (0.4e9, 0.5e9, 0.6e9)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["dc_block"]) == 1


def test_passive_bench_fails_on_a_garbled_table(monkeypatch, tmp_path):
    write_passive_table(tmp_path, "i(vtest)", [(f, -0.02 + 0j) for f in (0.5e9, 1e9, 1.5e9)])
    text = (tmp_path / "passive.txt").read_text().replace("-2.0000000000e-02", "-2.0e-02x", 1)
    (tmp_path / "passive.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["collector_termination"]) == 1
