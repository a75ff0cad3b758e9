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
    """The points from low to high, which must both lie on the grid."""
    for edge in (low, high):
        if not np.any(np.isclose(frequency, edge, rtol=1e-6, atol=0)):
            raise MeasureError(f"no point at the band edge {edge:g} Hz")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points from {low:g} to {high:g} Hz")
    return inside


def join_sweeps(*tables):
    """One table of rising frequency from several sweeps of the same vectors. Where two sweeps hold
    the same frequency, the earlier table's point is kept, because near-equal points would spoil
    a derivative such as the group delay."""
    if not tables:
        raise MeasureError("no sweep to join")
    names = set(tables[0])
    if "frequency" not in names or any(set(table) != names for table in tables[1:]):
        raise MeasureError("the sweeps hold different vectors")
    joined = {name: np.concatenate([table[name] for table in tables]) for name in names}
    source = np.concatenate([np.full(len(table["frequency"]), index) for index, table in enumerate(tables)])
    frequency = joined["frequency"].real
    keep = []
    for index in np.argsort(frequency, kind="stable"):
        if not keep or not math.isclose(frequency[index], frequency[keep[-1]], rel_tol=1e-6):
            keep.append(index)
        elif source[index] < source[keep[-1]]:
            keep[-1] = index
    return {name: values[keep] for name, values in joined.items()}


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
    """Noise figure from the input-referred noise density of the amplifier behind a noiseless
    source, to which the source's own noise at 290 K is added."""
    if np.any(input_noise <= 0) or np.any(~np.isfinite(input_noise)):
        raise MeasureError("input noise has a value that is not positive")
    source = 4.0 * BOLTZMANN * T0 * source_ohm
    return 10.0 * np.log10(1.0 + input_noise ** 2 / source)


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


def baseline_settling(time, signal, frequency, release, stop, share=0.1, final_window=20e-9):
    """Time from release until the mean of the signal over each whole period of the tone stays within
    a share of the tone's final amplitude from the signal's final mean, both taken over the final window."""
    centres, amplitudes = tone_envelope(time, signal, frequency, release, stop)
    period = 1.0 / frequency
    means = np.array([np.interp(np.linspace(centre - period / 2, centre + period / 2, 65)[:-1], time, signal).mean()
                      for centre in centres])
    last = centres >= stop - final_window
    amplitude, level = amplitudes[last].mean(), means[last].mean()
    if amplitude <= 0:
        raise MeasureError("the tone has no final amplitude")
    outside = np.nonzero(np.abs(means - level) > share * amplitude)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == means.size - 1:
        raise MeasureError("the output's mean never settles within the run")
    return centres[outside[-1] + 1] - period / 2 - release


def settle_time(time, signal, start, tolerance=0.01, final_window=10e-9, stop=None):
    """Time from start until a level stays within a share of its final value, which is its average
    over the final window before stop (the end of the run unless given)."""
    stop = time[-1] if stop is None else stop
    final = average(time, signal, stop - final_window, stop)
    if final == 0:
        raise MeasureError("the final level is zero")
    inside = (time >= start) & (time <= stop)
    outside = np.nonzero(inside & (np.abs(signal - final) > tolerance * abs(final)))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == np.nonzero(inside)[0][-1]:
        raise MeasureError("the level never settles within the run")
    return float(time[outside[-1] + 1] - start)


def value_at(time, signal, at):
    """Level at one instant, interpolated."""
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"{at:g} s lies outside the run")
    return float(np.interp(at, time, signal))


def crossing(time, signal, level, edge, after=0.0):
    """First time after the given one that the signal crosses the level on a rising or falling edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = signal >= level
    step = np.diff(above.astype(int))
    starts = np.nonzero(step == (1 if edge == "rise" else -1))[0]
    for index in starts:
        t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if moment >= after:
            return float(moment)
    raise MeasureError(f"no {edge} through {level:g} after {after:g} s")


def extreme(time, signal, start, stop, kind):
    """Greatest or least level from start to stop."""
    if kind not in ("max", "min"):
        raise MeasureError(f"unknown extreme {kind!r}")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no points from {start:g} to {stop:g} s")
    return float(signal[inside].max() if kind == "max" else signal[inside].min())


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


def stepped_gain(time, source, output, frequency, least_periods=6, tolerance=0.01):
    """Available input power (dBm) and gain (dB) of each step of a tone from a 50 ohm source whose
    amplitude is held in steps of whole periods, rising from the first. Each step's amplitudes are
    taken over its second half, after the amplifier has settled to it."""
    _, driven = tone_envelope(time, source, frequency, time[0], time[-1])
    _, received = tone_envelope(time, output, frequency, time[0], time[-1])
    steps, first = [], 0
    for index in range(1, driven.size + 1):
        if index == driven.size or abs(driven[index] - driven[first]) > tolerance * driven[first]:
            steps.append((first, index))
            first = index
    powers, gains = [], []
    for first, end in steps:
        if end - first < least_periods:
            raise MeasureError(f"a step of {end - first} periods at {time[0] + first / frequency:g} s "
                               f"is shorter than {least_periods}")
        settled = slice(end - (end - first) // 2, end)
        amplitude = driven[settled].mean()
        if amplitude <= 0:
            raise MeasureError("a step of the source has no amplitude")
        powers.append(10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3))
        gains.append(20 * math.log10(received[settled].mean() / (amplitude / 2)))
    return np.array(powers), np.array(gains)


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
    return device_terminals(text, device, 3)


def device_terminals(text, device, count):
    """Every instance of the device as its path and its first count nodes, named as ngspice saves them."""
    table = parse_subckts(text)
    result = []

    def walk(name, prefix, mapping, depth):
        if depth > 20:
            raise MeasureError("subcircuits nest too deep")
        for instance, nodes, model in table.get(name, ([], []))[1]:
            path = f"{prefix}{instance}"
            outer = [mapping.get(node, node if name is None or node in ("0", "gnd") else f"{prefix}{node}") for node in nodes]
            if model == device:
                result.append((path, *outer[:count]))
            elif model in table:
                ports = table[model][0]
                if len(ports) != len(outer):
                    raise MeasureError(f"{path} gives {len(outer)} nodes to {model}, which has {len(ports)} ports")
                walk(model, f"{path}.", dict(zip(ports, outer)), depth + 1)

    walk(None, "", {}, 0)
    return result


def save_script(text, nets, devices=(("npn13g2", 3),), per_line=20):
    """An ngspice script that sets the list keep to the terminals of every instance of the devices
    and to the named nets, for a transient to save those alone."""
    nodes = {net.lower() for net in nets}
    for device, count in devices:
        found = device_terminals(text, device, count)
        if not found:
            raise MeasureError(f"no {device} found in the netlist")
        nodes.update(node for instance in found for node in instance[1:])
    nodes = sorted(nodes - {"0", "gnd"})
    if not nodes:
        raise MeasureError("nothing to save")
    lines = ["*ng_script", ".control"]
    for first in range(0, len(nodes), per_line):
        chunk = " ".join(nodes[first:first + per_line])
        lines.append(f"set keep = ( $keep {chunk} )" if first else f"set keep = ( {chunk} )")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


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


def _window(vectors, start, stop):
    time = vector(vectors, "time").real
    keep = (time >= start) & (time <= (np.inf if stop is None else stop))
    if keep.sum() < 2:
        raise MeasureError(f"fewer than two points from {start:g} s to {stop} s")
    return keep


def forward_base_collector(vectors, devices, start=0.0, stop=None):
    """Greatest forward base-collector voltage over the devices from start to stop, and where."""
    keep = _window(vectors, start, stop)
    if not devices:
        raise MeasureError("no bipolar devices found")

    def node(name):
        return np.zeros(1) if name in ("0", "gnd") else vector(vectors, name).real[keep]

    worst = (-np.inf, "")
    for path, collector, base, _ in devices:
        worst = max(worst, ((node(base) - node(collector)).max(), path))
    return worst


def least_terminal(vectors, devices, start, stop):
    """Least voltage on any terminal of the devices from start to stop, and which node."""
    keep = _window(vectors, start, stop)
    if not devices:
        raise MeasureError("no bipolar devices found")
    nodes = {node for device in devices for node in device[1:] if node not in ("0", "gnd")}
    if not nodes:
        return 0.0, "0"
    return min((vector(vectors, node).real[keep].min(), node) for node in sorted(nodes))


def lost_reference_settled(time, sense, supply, line, level, tolerance=0.01):
    """First time at which the reference sense has tripped (sense above level, a number or a waveform)
    or the collector line has come within tolerance of the supply."""
    tripped = (sense > level) | (supply - line <= tolerance)
    if not tripped.any():
        raise MeasureError(f"the run ends at {time[-1]:g} s before the state has settled")
    return time[np.argmax(tripped)]


def mos_junction_forward(vectors, nmos, pmos, start=0.0):
    """Greatest forward bias of a MOS source or drain junction to its body from start on, and which
    device: the body above the source or drain of an nMOS, the source or drain above the well of a
    pMOS. Devices are (path, drain, gate, source, body)."""
    keep = _window(vectors, start, None)
    if not nmos and not pmos:
        raise MeasureError("no MOS devices found")

    def node(name):
        return np.zeros(1) if name in ("0", "gnd") else vector(vectors, name).real[keep]

    worst = (-np.inf, "")
    for sign, devices in ((1.0, nmos), (-1.0, pmos)):
        for path, drain, _, source, body in devices:
            forward = max((sign * (node(body) - node(terminal))).max() for terminal in (drain, source))
            worst = max(worst, (forward, path))
    return worst


def power_up_settled(time, waves, start, tolerance=0.01, window=200e-9):
    """First time after start from which every waveform stays within tolerance of its last value.
    The run must hold that state for at least the window before its end."""
    if not waves:
        raise MeasureError("no waveform to settle")
    moving = np.zeros(len(time), dtype=bool)
    for wave in waves:
        moving |= np.abs(wave - wave[-1]) > tolerance
    moving &= time >= start
    settled = max(start, time[np.nonzero(moving)[0][-1] + 1]) if moving.any() else start
    if settled > time[-1] - window:
        raise MeasureError(f"the run ends at {time[-1]:g} s before it has settled ({settled:g} s)")
    return settled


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
    table = join_sweeps(read_table(folder / "sparam_band.txt"), read_table(folder / "sparam.txt"))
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
    _print({"nf_max_db": figure[inside].max(), "nf_min_db": figure[inside].min()})


def bench_wake(folder):
    table = read_table(folder / "wake.txt")
    time = vector(table, "time").real
    release, stop, frequency, source = 20e-9, 200e-9, 2e9, float(os.environ.get("WAKE_SOURCE_V", "0.0632456"))
    output = vector(table, "v(rfout)").real
    wake, final = settling(time, output, frequency, release, stop)
    baseline = baseline_settling(time, output, frequency, release, stop)
    vb1 = settle_time(time, vector(table, "v(xdut.xbt.vb1f)").real, release)
    cells = [device for device in bipolar_terminals(_circuit_text(folder)) if ".xg" in device[0]]
    forward, where = forward_base_collector(table, cells, release)
    _print({"wake_ns": wake * 1e9, "baseline_ns": baseline * 1e9, "tone_gain_db": 20 * math.log10(final / (source / 2.0)),
            "vb1_settle_ns": vb1 * 1e9, "cell_vbc_fwd_max_v": forward})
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
    table = read_table(folder / "compression.txt")
    powers, gains = stepped_gain(vector(table, "time").real, vector(table, "v(src)").real,
                                 vector(table, "v(rfout)").real, 6e9)
    _print({"p1db_in_dbm": compression_point(powers, gains), "small_signal_gain_db": gains[0]})


def _stress_figures(vectors, devices):
    (vce, vce_path), (vbe, vbe_path) = junction_stress(vectors, devices, start=1e-9)
    print(f"worst vce at {vce_path}, worst reverse vbe at {vbe_path}")
    return {"vce_max_v": vce, "vbe_reverse_max_v": vbe, "npn_count": float(len(devices))}


def _cells(devices):
    return [device for device in devices if ".xg" in device[0]]


def bench_stress(folder):
    vectors = read_raw(folder / "stress.raw")
    _print(_stress_figures(vectors, bipolar_terminals(_circuit_text(folder))))


def bench_entry(folder):
    """Active with the -20 dBm tone until pd rises at 20 ns, then in power-down to the end."""
    vectors = read_raw(folder / "entry.raw")
    devices = bipolar_terminals(_circuit_text(folder))
    figures = _stress_figures(vectors, devices)
    entry = 20e-9
    forward, where = forward_base_collector(vectors, _cells(devices), entry)
    least, node = least_terminal(vectors, _cells(devices), entry, None)
    figures.update({"cell_vbc_entry_max_v": forward, "cell_node_pd_min_v": least})
    _print(figures)
    print(f"greatest forward vbc through entry at {where}, least cell node in power-down {node}")


def bench_stress_sequence(folder):
    vectors = read_raw(folder / "stress_sequence.raw")
    devices = bipolar_terminals(_circuit_text(folder))
    figures = _stress_figures(vectors, devices)
    forward, where = forward_base_collector(vectors, _cells(devices), 1e-9)
    figures["cell_vbc_fwd_max_v"] = forward
    _print(figures)
    print(f"greatest forward vbc at {where}")


def bench_stress_iref_lost(folder):
    """The reference current is lost at 50 ns, and the figures are taken over the whole run, which
    must reach the settled state."""
    vectors = read_raw(folder / "stress_iref_lost.raw")
    devices = bipolar_terminals(_circuit_text(folder))
    figures = _stress_figures(vectors, devices)
    time = vector(vectors, "time").real
    settled = lost_reference_settled(time, vector(vectors, "xdut.xpd.iref_missing").real,
                                     vector(vectors, "xdut.vccs").real, vector(vectors, "xdut.d0").real,
                                     vector(vectors, "vcc").real / 2.0)
    figures["settled_ns"] = settled * 1e9
    _print(figures)


def bench_power_up(folder):
    """vcc ramps up from 0 with the reference current already on the pin, and the run must settle
    after the ramp ends, when vcc first reaches 99 percent of its final level."""
    vectors = read_raw(folder / "power_up.raw")
    text = _circuit_text(folder)
    devices = bipolar_terminals(text)
    figures = _stress_figures(vectors, devices)

    # junctions and the cells' forward bias over the whole run
    forward, where = forward_base_collector(vectors, _cells(devices))
    nmos, pmos = device_terminals(text, "sg13_hv_nmos", 4), device_terminals(text, "sg13_hv_pmos", 4)
    junction, device = mos_junction_forward(vectors, nmos, pmos)
    device = " ".join(next(found for found in nmos + pmos if found[0] == device))
    figures.update({"cell_vbc_fwd_max_v": forward, "mos_junction_fwd_max_v": junction})

    # settling after the ramp
    time, supply = vector(vectors, "time").real, vector(vectors, "vcc").real
    ramp_end = crossing(time, supply, 0.99 * supply[-1], "rise")
    waves = [vector(vectors, name).real for name in ("vcc", "iref", "xdut.vccs", "xdut.vb1", "xdut.vb2")]
    figures["settled_us"] = power_up_settled(time, waves, ramp_end) * 1e6
    figures["pin_over_vcc_max_v"] = (vector(vectors, "iref").real - supply).max()
    _print(figures)
    print(f"greatest forward vbc at {where}, greatest MOS junction forward bias at {device}")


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
    figures["vb1_impedance_max_ohm"] = np.abs(vector(bypass, "v(xdut.xbt.vb1f)")).max()
    _print(figures)


def gain_cell_figures(point, base, collector, output, noise, devices):
    """Figures of the gain cell bench: bias from its operating point, Y parameters from the base
    drive (y11, y21) and the collector drive (y12, y22) at 1 to 12 GHz, the least output conductance
    over 10 MHz to 60 GHz, and the input noise voltage at 2 GHz with the base shorted, as 4 k T0 Rn."""
    def level(name):
        return vector(point, name).real[0]

    def at(table, name, hertz):
        frequency = vector(table, "frequency").real
        index = np.nonzero(np.isclose(frequency, hertz, rtol=1e-6))[0]
        if index.size != 1:
            raise MeasureError(f"no point at {hertz:g} Hz")
        return complex(vector(table, name)[index[0]])

    omega = 2 * math.pi * 6e9
    (least, _), (forward, _) = operating_headroom(point, devices)
    y22 = vector(output, "y22")
    lowest = int(np.argmin(y22.real))
    figures = {
        "icell_ma": 1e3 * level("i(v.xdut.vsense)"), "vcollector_v": level("c"),
        "vcascode_node_v": level("xdut.xg4.casc"), "vcascode_base_v": level("xdut.vb2"),
        "ce_devices": float(sum(1 for device in devices if device[1] == "xdut.xg4.casc")),
        "vce_min_v": least, "vbc_fwd_max_v": forward,
        "gm_ms": 1e3 * abs(at(base, "y21", 1e9)), "gm12_ms": 1e3 * abs(at(base, "y21", 12e9)),
        "cin_ff": 1e15 * at(base, "y11", 6e9).imag / omega, "gin_ms": 1e3 * at(base, "y11", 6e9).real,
        "gin12_ms": 1e3 * at(base, "y11", 12e9).real,
        "cout_ff": 1e15 * at(collector, "y22", 6e9).imag / omega, "gout_ms": 1e3 * at(collector, "y22", 6e9).real,
        "gout12_ms": 1e3 * at(collector, "y22", 12e9).real,
        "gout_min_ms": 1e3 * y22.real[lowest], "gout_min_ghz": vector(output, "frequency").real[lowest] / 1e9,
        "rn_ohm": abs(vector(noise, "inoise_spectrum")[0]) ** 2 / (4 * BOLTZMANN * T0),
    }
    return figures


def bench_gain_cell(folder):
    devices = [device for device in bipolar_terminals(_circuit_text(folder)) if device[0].startswith("xdut.xg4.")]
    _print(gain_cell_figures(read_raw(folder / "cell_op.raw"), *(read_table(folder / f"cell_{name}.txt")
                             for name in ("base", "collector", "output", "noise")), devices))


def pd_switch_figures(table):
    """Figures of the power-down switch bench: active until 500 ns, pd high from 500 to 800 ns, then
    awake again, beside a switch with no reference current and one with pd open."""
    time = vector(table, "time").real

    def wave(name):
        return vector(table, name).real

    supply, pd, vccs, pin = wave("v(supply_main)"), wave("v(xmain.pd)"), wave("v(xmain.vccs)"), wave("v(iref_main)")
    half = value_at(time, supply, 495e-9) / 2.0
    figures = {
        "vccs_drop_mv": 1e3 * (value_at(time, wave("v(xmain.vcc)"), 495e-9) - value_at(time, vccs, 495e-9)),
        "ivcc_on_ma": -1e3 * value_at(time, wave("i(vmain)"), 495e-9),
        "pass_drop_mv": 1e3 * (value_at(time, pin, 495e-9) - value_at(time, wave("v(xmain.irefm)"), 495e-9)),
        "pin_active_v": value_at(time, pin, 495e-9),
    }

    # power-down entry
    entry = crossing(time, pd, half, "rise", 400e-9)
    vccs_low = crossing(time, vccs, 0.3, "fall", entry)
    clamp = crossing(time, wave("v(xmain.xdut.clamp_gate)"), 0.5, "rise", entry)
    figures["t_off_ns"] = 1e9 * (crossing(time, vccs, 0.1, "fall", entry) - entry)
    figures["order_ok"] = 1.0 if vccs_low < clamp else 0.0
    figures["order_margin_ns"] = 1e9 * (clamp - vccs_low)

    # settled power-down
    pin_off = value_at(time, pin, 799e-9)
    figures["idd_pd_ua"] = -1e6 * average(time, wave("i(vmain)"), 700e-9, 795e-9)
    figures["pin_pd_v"] = pin_off
    figures["vb_pd_mv"] = 1e3 * max(extreme(time, wave("v(xmain.vb1)"), 700e-9, 795e-9, "max"),
                                    extreme(time, wave("v(xmain.vb2)"), 700e-9, 795e-9, "max"))

    # wake-up
    release = crossing(time, pd, half, "fall", 700e-9)
    final = value_at(time, vccs, 915e-9)
    figures["t_vccs_ns"] = 1e9 * (crossing(time, vccs, 0.9 * final, "rise", release) - release)
    figures["t_ramp_ns"] = 1e9 * (crossing(time, vccs, 0.9 * final, "rise", release)
                                  - crossing(time, vccs, 0.1 * final, "rise", release))
    figures["pin_step_v"] = max(extreme(time, pin, 800e-9, 920e-9, "max") - pin_off,
                                pin_off - extreme(time, pin, 800e-9, 920e-9, "min"))

    # no reference current, and pd open
    figures["noiref_vccs_v"] = extreme(time, wave("v(xnoref.vccs)"), 0.0, 920e-9, "max")
    figures["floatpd_vccs_v"] = extreme(time, wave("v(xfloat.vccs)"), 800e-9, 920e-9, "max")
    figures["floatpd_powerup_v"] = extreme(time, wave("v(xfloat.vccs)"), 0.0, 920e-9, "max")
    return figures


def pd_trip_levels(time, pd, enable, supply):
    """pd levels at which the enable crosses half the supply, as pd rises and as it falls back, in a
    run whose pd rises to its peak and then falls."""
    top = int(np.argmax(pd))
    half = supply / 2.0
    # the enable may move while the supplies come up, so the rise of pd starts the search
    low = np.nonzero(pd[:top + 1] <= 0.02 * supply[:top + 1])[0]
    if low.size == 0:
        raise MeasureError("pd never starts low")
    rising = crossing(time[:top + 1], enable[:top + 1] - half[:top + 1], 0.0, "fall", time[low[-1]])
    falling = crossing(time[top:], enable[top:] - half[top:], 0.0, "rise")
    return value_at(time, pd, rising), value_at(time, pd, falling)


def bench_pd_switch(folder):
    table = read_table(folder / "pd_switch.txt")
    figures = pd_switch_figures(table)
    time = vector(table, "time").real
    rising, falling = pd_trip_levels(time, vector(table, "v(xramp.pd)").real, vector(table, "v(xramp.xdut.enable)").real,
                                     vector(table, "v(supply_ramp)").real)
    figures.update({"pd_off_trip_v": rising, "pd_on_trip_v": falling})
    _print(figures)


def mirror_figures(point, wake):
    """Operating point and wake-up figures of the bias mirror bench: vccs ramped up from 5 to 20 ns.

    The bleed devices are diodes, whose Vce is their Vbe, so the reference and stack devices are the
    ones whose stress is taken."""
    def level(name):
        return vector(point, name).real[0]

    figures = {"icells_ma": -1e3 * level("i(vcollector)"), "ibias_ma": -1e3 * level("i(vccs)"),
               "vb1_v": level("vb1"), "vb2_v": level("vb2"), "vcascode_v": level("xcell1.casc"),
               "viref_v": level("iref")}
    time = vector(wake, "time").real

    def wave(name):
        return vector(wake, name).real

    figures["wake_vb1_ns"] = 1e9 * settle_time(time, wave("v(bypass)"), 5e-9, final_window=5e-9, stop=295e-9)
    figures["wake_vb2_ns"] = 1e9 * settle_time(time, wave("v(vb2)"), 5e-9, final_window=5e-9, stop=295e-9)
    reference = wave("v(xdut.ref_collector)") - wave("v(xdut.ref_emitter)")
    stack = wave("v(vb2)") - wave("v(xdut.stack_emitter)")
    figures["vce_max_v"] = float(max(reference.max(), stack.max()))
    figures["vbe_min_v"] = float(min((wave("v(xdut.ref_base)") - wave("v(xdut.ref_emitter)")).min(), stack.min()))
    return figures


def bench_mirror(folder):
    figures = mirror_figures(read_raw(folder / "mirror_op.raw"), read_table(folder / "mirror_wake.txt"))
    figures.update(_stopper_loop(folder))
    _print(figures)


def at_frequency(frequency, values, at):
    """A complex quantity at one frequency, interpolated inside the sweep."""
    if len(frequency) < 2 or not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"the sweep does not reach {at:g} Hz")
    return complex(np.interp(at, frequency, values.real), np.interp(at, frequency, values.imag))


def passive_figure(kind, point, at):
    """A passive cell's figure from its port admittance under a 1 V drive, or from its S21."""
    omega = 2 * np.pi * at
    if kind == "loss_db":
        return -db(point)
    if point == 0:
        raise MeasureError("the port draws no current")
    if kind == "resistance_ohm":
        return (1 / point).real
    if kind == "capacitance_ff":
        return 1e15 * point.imag / omega
    if kind == "capacitance_pf":
        return 1e12 * point.imag / omega
    if kind == "conductance_ms":
        return 1e3 * point.real
    raise MeasureError(f"unknown figure kind {kind}")


# figure name, kind, column and frequency of each passive cell's bench
PASSIVES = {
    "base_termination": ("termination_ohm", "resistance_ohm", "i(vtest)", 1e9),
    "collector_termination": ("termination_ohm", "resistance_ohm", "i(vtest)", 1e9),
    "base_padding": ("capacitance_ff", "capacitance_ff", "i(vtest)", 6e9),
    "collector_padding": ("capacitance_ff", "capacitance_ff", "i(vtest)", 6e9),
    "end_padding": ("capacitance_ff", "capacitance_ff", "i(vtest)", 6e9),
    "output_loss": ("conductance_ms", "conductance_ms", "i(vtest)", 60e9),
    "supply_decoupling": ("vccs_capacitance_pf", "capacitance_pf", "i(vtest)", 0.5e9),
    "dc_block": ("loss_db", "loss_db", "s_2_1", 0.5e9),
}


def bench_passive(name, folder):
    figure, kind, column, at = PASSIVES[name]
    table = read_table(folder / "passive.txt")
    values = vector(table, column)
    if column.startswith("i("):
        values = -values
    _print({figure: passive_figure(kind, at_frequency(vector(table, "frequency").real, values, at), at)})


COMMANDS = {"bias_loop": bench_bias_loop, "bias_mirror": bench_mirror, "sparam": bench_sparam, "noise": bench_noise, "wake": bench_wake, "stress": bench_stress, "entry": bench_entry,
            "stress_iref_lost": bench_stress_iref_lost, "stress_sequence": bench_stress_sequence, "power_up": bench_power_up, "power": bench_power, "powerdown": bench_powerdown,
            "powerdown_float": bench_powerdown_float, "compression": bench_compression,
            "pd_switch": bench_pd_switch, "gain_cell": bench_gain_cell}
COMMANDS.update({name: lambda folder, name=name: bench_passive(name, folder) for name in PASSIVES})


def saves(argv):
    """Write the save script for a transient deck into the file named first, with the nets that
    follow, and with --mos the terminals of every high-voltage MOS beside those of every npn13G2.
    ngspice runs this in the run's folder, which holds the deck and its cells."""
    if not argv:
        raise MeasureError("no file named for the save script")
    target, argv = Path(argv[0]), argv[1:]
    devices = [("npn13g2", 3)]
    if argv[:1] == ["--mos"]:
        devices += [("sg13_hv_nmos", 4), ("sg13_hv_pmos", 4)]
        argv = argv[1:]
    target.write_text(save_script(_circuit_text(Path.cwd()), argv, devices))


def main(argv):
    if argv[:1] == ["saves"]:
        try:
            saves(argv[1:])
        except MeasureError as error:
            print(f"measure saves: {error}", file=sys.stderr)
            return 1
        return 0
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
