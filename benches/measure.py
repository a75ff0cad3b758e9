"""Bench measurements"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasureError(Exception):
    pass


# waveform files

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name and comes back complex."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header")
    vectors, column = {}, 0
    while column < len(names):
        name = names[column].lower()
        if column + 1 < len(names) and names[column + 1].lower() == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return vectors


def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing raw file {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = blob[:marker].decode(errors="replace")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
        points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    except TypeError:
        raise MeasureError(f"{path}: header lacks its sizes") from None
    complex_data = "complex" in re.search(r"Flags:\s*(.*)", header)[1]
    listing = header.split("Variables:", 2)[-1].strip().splitlines()
    names = [line.split()[1].lower() for line in listing[:count]]
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} names for {count} variables")
    width = 2 if complex_data else 1
    values = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if values.size < count * points * width:
        raise MeasureError(f"{path} is cut short")
    values = values[:count * points * width].reshape(points, count * width)
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return {name: values[:, index] for index, name in enumerate(names)}


def vector(vectors, name):
    """A vector by name, where a node voltage may also be saved as v(name)."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in vectors:
            return vectors[key]
    raise MeasureError(f"no vector {name}")


# band helpers

def band(frequency, low, high):
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points from {low:g} to {high:g} Hz")
    return inside


def db(value):
    return 20.0 * np.log10(np.abs(value))


# small-signal figures

def stability_mu(s11, s21, s12, s22):
    """Edwards-Sinsky mu: distance from the centre of the Smith chart to the nearest unstable load."""
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def group_delay(frequency, s21):
    phase = np.unwrap(np.angle(s21))
    return -np.gradient(phase, 2.0 * np.pi * frequency)


def sparam_figures(frequency, s11, s21, s12, s22):
    if not (len(frequency) == len(s11) == len(s21) == len(s12) == len(s22)):
        raise MeasureError("S-parameter vectors differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies do not rise")
    if frequency[0] > 10e6 * 1.001 or frequency[-1] < 60e9 * 0.999:
        raise MeasureError("the sweep does not span 10 MHz to 60 GHz")
    main = band(frequency, 0.5e9, 12e9)
    # mu is taken over the whole sweep, which ends at or just past 60 GHz
    gain = db(s21[main])
    delay = group_delay(frequency, s21)[band(frequency, 1e9, 12e9)]
    return {
        "s21_min_db": gain.min(),
        "s21_max_db": gain.max(),
        "s21_ripple_db": gain.max() - gain.min(),
        "s11_max_db": db(s11[main]).max(),
        "s22_max_db": db(s22[main]).max(),
        "mu_min": stability_mu(s11, s21, s12, s22).min(),
        "gd_var_ps": (delay.max() - delay.min()) * 1e12,
    }


def noise_figure(frequency, input_noise, source_ohm=50.0):
    """Noise figure from the input-referred noise density of a source at 290 K."""
    if np.any(input_noise <= 0) or np.any(~np.isfinite(input_noise)):
        raise MeasureError("input noise has a value that is not positive")
    return 10.0 * np.log10(input_noise ** 2 / (4.0 * BOLTZMANN * T0 * source_ohm))


# transient figures

def tone_envelope(time, signal, frequency, start, stop):
    """Amplitude of a tone in each whole period from start to stop, by a one-bin Fourier sum."""
    period = 1.0 / frequency
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("the window holds no whole period")
    if time[0] > start or time[-1] < start + count * period * (1 - 1e-9):
        raise MeasureError("the waveform does not cover the window")
    centres, amplitudes = [], []
    for index in range(count):
        left = start + index * period
        grid = np.linspace(left, left + period, 65)[:-1]
        samples = np.interp(grid, time, signal)
        phasor = np.sum(samples * np.exp(-2j * np.pi * frequency * grid)) * 2.0 / grid.size
        centres.append(left + period / 2.0)
        amplitudes.append(abs(phasor))
    return np.array(centres), np.array(amplitudes)


def settling(time, signal, frequency, release, stop, tolerance_db=1.0, final_window=20e-9):
    """Time from release until the tone stays within tolerance of its final amplitude."""
    centres, amplitudes = tone_envelope(time, signal, frequency, release, stop)
    final = amplitudes[centres >= stop - final_window].mean()
    if final <= 0:
        raise MeasureError("the tone has no final amplitude")
    error = np.abs(db(np.maximum(amplitudes, 1e-30) / final))
    outside = np.nonzero(error > tolerance_db)[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last == amplitudes.size - 1:
        raise MeasureError("the tone never settles within the run")
    # the period after the last one outside the band is the first one that stays in
    return centres[last + 1] - 0.5 / frequency - release, final


def settle_time(time, signal, start, tolerance=0.01, final_window=10e-9):
    """Time from start until a level stays within a share of its final value."""
    final = average(time, signal, time[-1] - final_window, time[-1])
    if final == 0:
        raise MeasureError("the final level is zero")
    after = time >= start
    outside = np.nonzero(after & (np.abs(signal - final) > tolerance * abs(final)))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        raise MeasureError("the level never settles within the run")
    return time[outside[-1] + 1] - start


def average(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points from {start:g} to {stop:g} s")
    return np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input power at which the gain falls drop_db below its small-signal value (the first point)."""
    input_dbm, gain_db = np.asarray(input_dbm, float), np.asarray(gain_db, float)
    if input_dbm.size < 3 or np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("compression needs three or more rising input powers")
    target = gain_db[0] - drop_db
    below = np.nonzero(gain_db <= target)[0]
    if below.size == 0:
        raise MeasureError("the gain never drops by the compression step within the sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("the first point is already compressed")
    fraction = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
    return input_dbm[index - 1] + fraction * (input_dbm[index] - input_dbm[index - 1])


def loop_gain(voltage_forward, voltage_return, current_forward, current_return):
    """Loop gain from a voltage and a current injection at one break (Middlebrook's general form)."""
    tv = -voltage_return / voltage_forward
    ti = -current_return / current_forward
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def loop_at_stopper(mirror_a, follower_a, mirror_b, follower_b, stopper):
    """Loop gain broken at the follower's side of a base stopper, from unit current injections.

    Injection a drives the stopper's mirror end (A), injection b its follower end (B). The rest of
    the circuit is the two-port left once the stopper's conductance is taken out, and the loop is
    then opened with a series voltage and with a shunt current at B."""
    determinant = mirror_a * follower_b - mirror_b * follower_a
    if np.any(np.abs(determinant) == 0):
        raise MeasureError("the injections give a singular two-port")
    g = stopper
    y_aa = follower_b / determinant - g
    y_ab = -mirror_b / determinant + g
    y_ba = -follower_a / determinant + g
    y_bb = mirror_a / determinant - g

    # series voltage between the stopper's end B' and B, vB - vB' = 1
    tv = np.empty_like(determinant)
    ti = np.empty_like(determinant)
    for index in range(determinant.size):
        matrix = np.array([[y_aa[index] + g[index], y_ab[index], -g[index]],
                           [y_ba[index] - g[index], y_bb[index], g[index]],
                           [0, 1, -1]])
        volts_a, volts_b, volts_end = np.linalg.solve(matrix, [0, 0, 1])
        tv[index] = -volts_end / volts_b

        # shunt unit current into B, stopper in place
        matrix = np.array([[y_aa[index] + g[index], y_ab[index] - g[index]],
                           [y_ba[index] - g[index], y_bb[index] + g[index]]])
        volts_a, volts_b = np.linalg.solve(matrix, [0, 1])
        returned = g[index] * (volts_a - volts_b)
        ti[index] = -returned / (1 + returned)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(frequency, loop):
    """Phase margin in degrees at the first fall of the loop gain through unity."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1.0:
        raise MeasureError("the loop gain is below unity at the lowest frequency")
    crossing = np.nonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))[0]
    if crossing.size == 0:
        raise MeasureError("the loop gain never falls through unity")
    index = crossing[0]
    phase = np.unwrap(np.angle(loop))
    share = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    angle = phase[index] + share * (phase[index + 1] - phase[index])
    if abs(phase[0]) > np.pi / 2:
        raise MeasureError("the loop gain does not start near 0 degrees, so the feedback is not negative")
    margin = 180.0 + math.degrees(angle - phase[0])
    return margin, frequency[index] + share * (frequency[index + 1] - frequency[index])


# device stress

SUBCKT = re.compile(r"(?im)^\.subckt\s+(\S+)\s+(.*)$")


def parse_subckts(text):
    """Subcircuit name -> (ports, instance lines), from SPICE text with continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for raw in text.splitlines():
        line = re.sub(r"\s*;.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = words[1].lower()
            found[current] = (ports, [])
        elif head == ".ends":
            current = None
        elif head.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            found.setdefault(current, ([], []))[1].append((head, nodes[:-1], nodes[-1]))
    return found


def bipolar_terminals(text, device="npn13g2"):
    """Every instance of the device as (path, collector, base, emitter) node names as ngspice saves them."""
    table = parse_subckts(text)
    result = []

    def walk(name, prefix, mapping, depth):
        if depth > 20:
            raise MeasureError("subcircuits nest too deep")
        for instance, nodes, model in table.get(name, ([], []))[1]:
            path = f"{prefix}{instance}"
            outer = [mapping.get(node, node if name is None or node in ("0", "gnd") else f"{prefix}{node}") for node in nodes]
            if model == device:
                result.append((path, *outer[:3]))
            elif model in table:
                ports = table[model][0]
                if len(ports) != len(outer):
                    raise MeasureError(f"{path} gives {len(outer)} nodes to {model}, which has {len(ports)} ports")
                walk(model, f"{path}.", dict(zip(ports, outer)), depth + 1)

    walk(None, "", {}, 0)
    return result


def junction_stress(vectors, devices, start=0.0):
    """Greatest collector-emitter and reverse base-emitter voltage over the devices, and where."""
    time = vectors.get("time")
    keep = slice(None) if time is None else time >= start
    if not devices:
        raise MeasureError("no bipolar devices found")

    def node(name):
        return np.zeros(1) if name in ("0", "gnd") else vector(vectors, name)[keep]

    worst_vce, worst_vbe = (-np.inf, ""), (-np.inf, "")
    for path, collector, base, emitter in devices:
        vce = (node(collector) - node(emitter)).max()
        reverse = (node(emitter) - node(base)).max()
        worst_vce = max(worst_vce, (vce, path))
        worst_vbe = max(worst_vbe, (reverse, path))
    return worst_vce, worst_vbe


def forward_base_collector(vectors, devices, start=0.0):
    """Greatest forward base-collector voltage over the devices from start on, and where."""
    time = vector(vectors, "time").real
    keep = time >= start
    if keep.sum() < 2:
        raise MeasureError(f"fewer than two points after {start:g} s")
    if not devices:
        raise MeasureError("no bipolar devices found")

    def node(name):
        return np.zeros(1) if name in ("0", "gnd") else vector(vectors, name).real[keep]

    worst = (-np.inf, "")
    for path, collector, base, _ in devices:
        worst = max(worst, ((node(base) - node(collector)).max(), path))
    return worst


def operating_headroom(point, devices):
    """Least collector-emitter and greatest forward base-collector voltage at an operating point,
    and where, over the devices that can conduct: a dummy with all three terminals on one node
    carries no current and has no headroom to lose, so it is left out."""
    active = [device for device in devices if len(set(device[1:])) > 1]
    if not active:
        raise MeasureError("no bipolar device with its terminals on distinct nodes")

    def level(name):
        return 0.0 if name in ("0", "gnd") else vector(point, name).real[0]

    least, forward = (np.inf, ""), (-np.inf, "")
    for path, collector, base, emitter in active:
        least = min(least, (level(collector) - level(emitter), path))
        forward = max(forward, (level(base) - level(collector), path))
    return least, forward


# bench commands

def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def _circuit_text(folder):
    parts = [folder / "run.sp", folder / "cells.spice"]
    missing = [str(part) for part in parts if not part.is_file()]
    if missing:
        raise MeasureError(f"missing netlist {missing[0]}")
    return "\n".join(part.read_text() for part in parts)


def _print(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def bench_sparam(folder):
    table = read_table(folder / "sparam.txt")
    frequency = vector(table, "frequency").real
    figures = sparam_figures(frequency, *(vector(table, name) for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")))
    devices = [device for device in bipolar_terminals(_circuit_text(folder)) if ".xg" in device[0]]
    point = read_raw(folder / "op.raw")
    (least, least_path), (forward, forward_path) = operating_headroom(point, devices)
    figures["cell_vce_min_v"] = least
    figures["cell_vbc_fwd_max_v"] = forward
    for cell in range(1, 5):
        figures[f"collector{cell}_v"] = vector(point, f"xdut.c{cell}").real[0]
        figures[f"cascode{cell}_v"] = vector(point, f"xdut.xg{cell}.casc").real[0]
    _print(figures)
    print(f"least vce at {least_path}, greatest forward vbc at {forward_path}")


def bench_noise(folder):
    table = read_table(folder / "noise.txt")
    frequency = vector(table, "frequency").real
    figure = noise_figure(frequency, np.abs(vector(table, "inoise_spectrum")))
    inside = band(frequency, 2e9, 12e9)
    # share of the output noise power from the rppd base termination, at the lowest point in band
    first = np.nonzero(inside)[0][0]
    termination = np.abs(vector(table, "onoise_n.xdut.xrb.nr1"))[first] ** 2
    total = np.abs(vector(table, "onoise_spectrum"))[first] ** 2
    _print({"nf_max_db": figure[inside].max(), "nf_min_db": figure[inside].min(),
            "base_termination_share_pct": 100.0 * termination / total})


def bench_wake(folder):
    table = read_table(folder / "wake.txt")
    time = vector(table, "time").real
    release, stop, frequency, source = 20e-9, 200e-9, 2e9, float(os.environ.get("WAKE_SOURCE_V", "0.0632456"))
    wake, final = settling(time, vector(table, "v(rfout)").real, frequency, release, stop)
    vb1 = settle_time(time, vector(table, "v(xdut.vb1f)").real, release)
    cells = [device for device in bipolar_terminals(_circuit_text(folder)) if ".xg" in device[0]]
    forward, where = forward_base_collector(table, cells, release)
    _print({"wake_ns": wake * 1e9, "tone_gain_db": 20 * math.log10(final / (source / 2.0)), "vb1_settle_ns": vb1 * 1e9,
            "cell_vbc_fwd_max_v": forward})
    print(f"greatest forward vbc at {where}")


def bench_power(folder):
    table = read_table(folder / "power.txt")
    time = vector(table, "time").real
    drawn = -(vector(table, "v(sup)") * vector(table, "i(vsup)") + vector(table, "v(refsup)") * vector(table, "i(vref)")).real
    _print({"active_mw": average(time, drawn, 20e-9, 30e-9) * 1e3})


def supply_current_ua(time, current, start, settle=100e-9):
    """Mean current drawn from a supply source from start to the end of the run, in uA.

    ngspice gives a source's current as flowing into its positive node, so a drawn current is
    negative. The run must go on for at least settle after start."""
    if time[-1] < start + settle * (1 - 1e-9):
        raise MeasureError(f"the run ends at {time[-1]:g} s, short of {start + settle:g} s")
    return -average(time, current, start, time[-1]) * 1e6


def bench_powerdown(folder):
    table = read_table(folder / "powerdown.txt")
    time = vector(table, "time").real
    _print({"idd_pd_ua": -average(time, vector(table, "i(vsup)").real, 100e-9, 200e-9) * 1e6})


def bench_powerdown_float(folder):
    table = read_table(folder / "powerdown_float.txt")
    time = vector(table, "time").real
    figures = {"idd_float_ua": supply_current_ua(time, vector(table, "i(vsup)").real, 200e-9)}
    figures["pd_final_v"] = vector(table, "v(pd)").real[-1]
    _print(figures)


def bench_compression(folder):
    runs = []
    for path in folder.glob("compression*.txt"):
        table = read_table(path)
        time, output = vector(table, "time").real, vector(table, "v(rfout)").real
        power = float(path.stem[len("compression"):])
        source = math.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
        _, amplitude = tone_envelope(time, output, 6e9, time[-1] - 2e-9, time[-1])
        runs.append((power, 20 * math.log10(amplitude.mean() / (source / 2.0))))
    if len(runs) < 3:
        raise MeasureError("fewer than three compression runs")
    runs.sort()
    powers, gains = zip(*runs)
    _print({"p1db_in_dbm": compression_point(powers, gains), "small_signal_gain_db": gains[0]})


def bench_stress(folder, name="stress"):
    vectors = read_raw(folder / f"{name}.raw")
    devices = bipolar_terminals(_circuit_text(folder))
    (vce, vce_path), (vbe, vbe_path) = junction_stress(vectors, devices, start=1e-9)
    _print({"vce_max_v": vce, "vbe_reverse_max_v": vbe, "npn_count": float(len(devices))})
    print(f"worst vce at {vce_path}, worst reverse vbe at {vbe_path}")


def _stopper_loop(folder):
    """Loop gain from the two injection runs, whose files hold the stopper's mirror end, its
    follower end and, in the first file, the replica stopper's current, in that order."""
    first = read_table(folder / "loop_mirror.txt")
    second = read_table(folder / "loop_follower.txt")
    frequency = vector(first, "frequency").real
    if not np.array_equal(frequency, vector(second, "frequency").real):
        raise MeasureError("the two injections ran on other frequencies")
    one = [value for name, value in first.items() if name != "frequency"]
    two = [value for name, value in second.items() if name != "frequency"]
    if len(one) != 3 or len(two) < 2:
        raise MeasureError("the injection files lack a node or the stopper current")
    loop = loop_at_stopper(one[0], one[1], two[0], two[1], one[2])
    margin, crossing = phase_margin(frequency, loop)
    return {"phase_margin_deg": margin, "loop_unity_mhz": crossing / 1e6, "loop_dc_gain_db": db(loop[0])}


def bench_bias_loop(folder):
    figures = _stopper_loop(folder)
    bypass = read_table(folder / "bypass.txt")
    figures["vb1_impedance_max_ohm"] = np.abs(vector(bypass, "v(xdut.vb1f)")).max()
    _print(figures)


def bench_mirror_loop(folder):
    _print(_stopper_loop(folder))


COMMANDS = {"bias_loop": bench_bias_loop, "mirror_loop": bench_mirror_loop, "sparam": bench_sparam, "noise": bench_noise, "wake": bench_wake, "stress": bench_stress,
            "stress_iref_lost": lambda folder: bench_stress(folder, "stress_iref_lost"), "power": bench_power, "powerdown": bench_powerdown,
            "powerdown_float": bench_powerdown_float, "compression": bench_compression}


def main(argv):
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print(f"usage: measure.py {{{','.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[0]](_folder())
    except MeasureError as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
