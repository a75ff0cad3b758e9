"""Lossy-line model of the amplifier"""

import functools
import math
from dataclasses import dataclass, field, fields

import numpy as np
import skrf

import sizing

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 290.0


@dataclass
class Cell:
    """Small-signal two-port of one gain cell, taken from its block simulation.

    The input loss is scaled with the square of frequency from the reference frequency, and
    y21 is gm delayed by a fixed time.
    """
    gm_s: float = None
    delay_s: float = None
    cin_f: float = None
    gin_s: float = None
    cout_f: float = None
    gout_s: float = None
    cfb_f: float = None
    rn_ohm: float = None
    ib_a: float = None
    reference_hz: float = None

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if value is None:
                raise ValueError(f"missing cell parameter: {item.name}")
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ValueError(f"cell parameter {item.name} is not a number: {value!r}")
        if self.gm_s <= 0 or self.reference_hz <= 0:
            raise ValueError("gm_s and reference_hz must be positive")

    def y(self, frequency):
        omega = 2 * np.pi * frequency
        scale = (frequency / self.reference_hz) ** 2
        y11 = self.gin_s * scale + 1j * omega * self.cin_f
        y12 = -1j * omega * self.cfb_f
        y21 = self.gm_s * np.exp(-1j * omega * self.delay_s)
        y22 = self.gout_s + 1j * omega * self.cout_f
        return y11, y12, y21, y22

    def noise(self, frequency):
        """Correlation matrix of the short-circuit noise currents at base and collector, A^2/Hz.

        The input noise voltage drives both ports through y11 and y21, and the base shot noise is
        taken as uncorrelated with it.
        """
        y11, _, y21, _ = self.y(frequency)
        drive = np.array([y11, y21])
        matrix = 4 * BOLTZMANN * T0 * self.rn_ohm * np.outer(drive, drive.conj())
        matrix[0, 0] += 2 * CHARGE * self.ib_a
        return matrix


@dataclass
class TabulatedCell:
    """Gain cell as simulated over frequency: its Y parameters and the correlation matrix of its
    short-circuit noise currents (base, collector), both interpolated on log frequency."""
    frequency_hz: np.ndarray
    admittance_s: np.ndarray
    noise_a2: np.ndarray

    def __post_init__(self):
        self.frequency_hz = np.asarray(self.frequency_hz, dtype=float)
        self.admittance_s = np.asarray(self.admittance_s, dtype=complex)
        self.noise_a2 = np.asarray(self.noise_a2, dtype=complex)
        count = len(self.frequency_hz)
        if self.frequency_hz.ndim != 1 or count < 2:
            raise ValueError("the cell table needs at least two frequencies")
        if self.admittance_s.shape != (count, 2, 2) or self.noise_a2.shape != (count, 2, 2):
            raise ValueError(f"the cell table needs a 2 by 2 matrix at each of its {count} frequencies")
        for name in ("frequency_hz", "admittance_s", "noise_a2"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise ValueError(f"cell table {name} has a value that is not finite")
        if self.frequency_hz[0] <= 0 or np.any(np.diff(self.frequency_hz) <= 0):
            raise ValueError("cell table frequencies must be positive and rise")
        if np.any(self.noise_a2[:, 0, 0].real <= 0) or np.any(self.noise_a2[:, 1, 1].real <= 0):
            raise ValueError("cell noise must be positive at both ports")

    def _interpolate(self, table, frequency):
        low, high = self.frequency_hz[0], self.frequency_hz[-1]
        # a point a rounding error past either end is taken at the end
        if not low * (1 - 1e-9) <= frequency <= high * (1 + 1e-9):
            raise ValueError(f"{frequency:g} Hz is outside the cell table, {low:g} to {high:g} Hz")
        position = np.log(np.clip(frequency, low, high))
        grid = np.log(self.frequency_hz)
        flat = table.reshape(len(grid), -1)
        values = [np.interp(position, grid, column.real) + 1j * np.interp(position, grid, column.imag)
                  for column in flat.T]
        return np.array(values).reshape(table.shape[1:])

    def y(self, frequency):
        matrix = self._interpolate(self.admittance_s, frequency)
        return matrix[0, 0], matrix[0, 1], matrix[1, 0], matrix[1, 1]

    def noise(self, frequency):
        return self._interpolate(self.noise_a2, frequency)


def _design_section():
    inductance, capacitance = sizing.section_lc(z0=50.0, fc=25e9)
    return inductance, capacitance


def _placement_wires():
    """Wire load of each net at the typical corner, from the placement (make placement-png)."""
    return {"b0": 1.25e-15, "g1": 12.51e-15, "g2": 12.98e-15, "g3": 12.98e-15, "g4": 12.57e-15,
            "gm": 25.16e-15, "gmx": 7.21e-15, "d0": 13.10e-15, "c1": 10.28e-15, "c2": 10.93e-15,
            "c3": 10.93e-15, "c4": 10.88e-15, "d5": 3.12e-15, "vb1": 102.58e-15, "vccs": 42.34e-15}


@dataclass
class Ladder:
    """Passive part of the amplifier as designed: lines, terminations, padding, DC blocks, the bias
    feed of the base termination and the supply behind the header.

    The defaults are the designed cells at the typical corner. The model bench replaces
    them with the same devices simulated at its corner.
    """
    cells: int = 4
    section_h: float = field(default_factory=lambda: _design_section()[0])
    section_f: float = field(default_factory=lambda: _design_section()[1])
    m: float = 0.6
    arm_f: float = 76e-15
    coil_q: float = 10.0
    coil_q_hz: float = 10e9
    coil_turns: float = sizing.DESIGN["turns"]
    coil_width_m: float = sizing.DESIGN["width"]
    coil_spacing_m: float = sizing.DESIGN["spacing"]
    wire_f: dict = field(default_factory=_placement_wires)
    # the cap corner's factor on wire loads and the coils' oxide
    parasitic_scale: float = 1.0
    base_padding_f: tuple = (14e-15, 73e-15, 73e-15, 73e-15)
    collector_padding_f: tuple = (179e-15, 179e-15, 179e-15, 14e-15)
    termination_ohm: float = 50.0
    collector_termination_ohm: float = 50.0
    line_feed_ohm: float = 800.0
    output_loss_ohm: float = 150.0
    output_loss_f: float = 25e-15
    base_bypass_f: float = 30e-12
    # vb1 follower and bleed, about 30 ohm at every corner
    bias_feed_ohm: float = 100.0
    bias_source_ohm: float = 30.0
    supply_bypass_f: float = 100e-12
    # header, pin decoupling and the benches' supply grid
    header_ohm: float = 2.0
    pin_bypass_f: float = 20e-12
    grid_ohm: float = 0.5
    grid_h: float = 0.5e-9
    dc_block_f: float = 60e-12
    bottom_plate_f: float = 116e-15
    top_plate_f: float = 20e-15
    port_ohm: float = 50.0
    temperature_k: float = 300.15

    def __post_init__(self):
        if len(self.base_padding_f) != self.cells or len(self.collector_padding_f) != self.cells:
            raise ValueError(f"padding must list one value for each of the {self.cells} cells")

        unknown = sorted(set(self.wire_f) - set(_nodes(self)))
        if unknown:
            raise ValueError(f"wire load on {unknown[0]}, which is no node of the model")

    def coil_f(self, inductance):
        """Oxide capacitance of the octagonal coil of this inductance."""
        return self.parasitic_scale * _coil_oxide(inductance, self.coil_turns, self.coil_width_m,
                                                  self.coil_spacing_m)


@functools.lru_cache(maxsize=None)
def _coil_oxide(inductance, turns, width, spacing):
    outer, _ = sizing.coil_outer(inductance, turns, width, spacing)
    return sizing.coil_capacitance(turns, outer, width, spacing)


class Network:
    """Nodal admittance matrix at one frequency, with node 0 as ground."""

    def __init__(self, names):
        self.index = {name: number for number, name in enumerate(names)}
        self.matrix = np.zeros((len(names), len(names)), dtype=complex)

    def admittance(self, first, second, value):
        a, b = self.index.get(first), self.index.get(second)
        if a is not None:
            self.matrix[a, a] += value
        if b is not None:
            self.matrix[b, b] += value
        if a is not None and b is not None:
            self.matrix[a, b] -= value
            self.matrix[b, a] -= value

    def transadmittance(self, out_node, in_node, value):
        """Current value * v(in_node) leaving out_node to ground."""
        self.matrix[self.index[out_node], self.index[in_node]] += value


def _nodes(ladder):
    base = [f"g{k}" for k in range(1, ladder.cells + 1)]
    collector = [f"c{k}" for k in range(1, ladder.cells + 1)]
    return ["rfin", "b0", *base, "gm", "gmx", "vb1f", "vb1", "d0", *collector, "d5", "rfout", "vccs", "vcc"]


def _coil(ladder, inductance, omega):
    """Admittance of a coil with the series loss of its Q at the Q's frequency."""
    resistance = 2 * math.pi * ladder.coil_q_hz * inductance / ladder.coil_q
    return 1.0 / (resistance + 1j * omega * inductance)


def _build(ladder, cell, frequency):
    """Admittance matrix of the amplifier between its two ports, ports left open, and the list of
    thermal noise conductances (first node, second node, conductance) of its resistors."""
    omega = 2 * math.pi * frequency
    net = Network(_nodes(ladder))
    thermal = []
    n = ladder.cells
    half, _, arm_l = sizing.m_derived_half(ladder.section_h, ladder.section_f, ladder.m)

    def capacitor(first, second, capacitance):
        net.admittance(first, second, 1j * omega * capacitance)

    def coil(first, second, inductance):
        value = _coil(ladder, inductance, omega)
        net.admittance(first, second, value)
        # a coil's noise current, referred across its terminals, is 4kT Re(y)
        thermal.append((first, second, value.real))
        capacitor(first, None, ladder.coil_f(inductance) / 2)
        capacitor(second, None, ladder.coil_f(inductance) / 2)

    def resistor(first, second, ohms):
        net.admittance(first, second, 1.0 / ohms)
        thermal.append((first, second, 1.0 / ohms))

    # input DC block and its plates
    capacitor("rfin", "b0", ladder.dc_block_f)
    capacitor("rfin", None, ladder.top_plate_f)
    capacitor("b0", None, ladder.bottom_plate_f)

    # base line: T-sections, then the m-derived half section and its termination
    coil("b0", "g1", ladder.section_h / 2)
    for k in range(1, n):
        coil(f"g{k}", f"g{k + 1}", ladder.section_h)
    coil(f"g{n}", "gm", ladder.section_h / 2 + half)
    capacitor("gm", "gmx", ladder.arm_f)
    coil("gmx", None, arm_l)
    resistor("gm", "vb1f", ladder.termination_ohm)
    capacitor("vb1f", None, ladder.base_bypass_f)

    # vb1 feed
    # Below 0.5 GHz the bypass alone leaves vb1f well off ground, so the 100 ohm to the follower
    # sets the termination there.
    resistor("vb1f", "vb1", ladder.bias_feed_ohm)
    resistor("vb1", None, ladder.bias_source_ohm)

    # collector line, fed through its termination
    resistor("vccs", "d0", ladder.collector_termination_ohm)
    resistor("d0", None, ladder.line_feed_ohm)
    capacitor("vccs", None, ladder.supply_bypass_f)
    coil("d0", "c1", ladder.section_h / 2)
    for k in range(1, n):
        coil(f"c{k}", f"c{k + 1}", ladder.section_h)
    coil(f"c{n}", "d5", ladder.section_h / 2)

    # supply behind the header
    # The same holds for vccs, which the header ties to the pin's decoupling and the supply.
    resistor("vccs", "vcc", ladder.header_ohm)
    capacitor("vcc", None, ladder.pin_bypass_f)
    grid = 1.0 / (ladder.grid_ohm + 1j * omega * ladder.grid_h)
    net.admittance("vcc", None, grid)
    thermal.append(("vcc", None, grid.real))

    # output loss and DC block
    if ladder.output_loss_f > 0:
        # a series RC is a passive one-port, whose noise current is 4kT Re(Y)
        loss = 1.0 / (ladder.output_loss_ohm + 1.0 / (1j * omega * ladder.output_loss_f))
        net.admittance("d5", None, loss)
        thermal.append(("d5", None, loss.real))
    capacitor("d5", "rfout", ladder.dc_block_f)
    capacitor("d5", None, ladder.top_plate_f)
    capacitor("rfout", None, ladder.bottom_plate_f)

    # wire loads
    for node, capacitance in ladder.wire_f.items():
        capacitor(node, None, ladder.parasitic_scale * capacitance)

    # taps: padding and the cells
    y11, y12, y21, y22 = cell.y(frequency)
    for k in range(1, n + 1):
        g, c = f"g{k}", f"c{k}"
        capacitor(g, None, ladder.base_padding_f[k - 1])
        capacitor(c, None, ladder.collector_padding_f[k - 1])
        net.admittance(g, None, y11)
        net.transadmittance(g, c, y12)
        net.transadmittance(c, g, y21)
        net.admittance(c, None, y22)
    return net, thermal


def analyse(ladder, cell, frequency):
    """S-parameters and noise figure of the amplifier between 50 ohm ports.

    The gain follows the complete analysis of a distributed amplifier with y-parameter cells,
    lossy lines and resistive terminations ("0.1-8GHz CMOS Distributed Amplifier", section 2.6),
    solved here on the node voltages. The noise counts the sources of its section 2.4: the
    source, both line terminations, the coils' series loss and the load, and each cell's base and
    collector noise currents with their correlation.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if np.any(frequency <= 0):
        raise ValueError("frequencies must be positive")
    z_ports = np.zeros((len(frequency), 2, 2), dtype=complex)
    noise_figure = np.zeros(len(frequency))
    kt = 4 * BOLTZMANN * ladder.temperature_k
    for number, f in enumerate(frequency):
        net, thermal = _build(ladder, cell, f)
        index = net.index
        inner = np.linalg.inv(net.matrix)
        ports = [index["rfin"], index["rfout"]]
        z_ports[number] = inner[np.ix_(ports, ports)]

        # terminated: source and load on the ports
        loaded = net.matrix.copy()
        loaded[ports[0], ports[0]] += 1.0 / ladder.port_ohm
        loaded[ports[1], ports[1]] += 1.0 / ladder.port_ohm
        z = np.linalg.inv(loaded)
        out = ports[1]

        def across(first, second):
            return (z[out, index[first]] if first else 0) - (z[out, index[second]] if second else 0)

        source = 4 * BOLTZMANN * T0 / ladder.port_ohm * abs(z[out, ports[0]]) ** 2
        total = source + kt / ladder.port_ohm * abs(z[out, out]) ** 2
        for first, second, conductance in thermal:
            total += kt * conductance * abs(across(first, second)) ** 2
        correlation = cell.noise(f)
        for k in range(1, ladder.cells + 1):
            transfer = np.array([z[out, index[f"g{k}"]], z[out, index[f"c{k}"]]])
            total += (transfer @ correlation @ transfer.conj()).real
        noise_figure[number] = 10 * math.log10(total / source)
    s = skrf.network.z2s(z_ports, z0=ladder.port_ohm)
    return s, noise_figure


def s21_db(ladder, cell, frequency):
    s, _ = analyse(ladder, cell, frequency)
    return 20 * np.log10(np.abs(s[:, 1, 0]))
