# Biquad f0, Q and the code ladder from R and C

import cmath
import dataclasses
import hashlib
import math
import sys

import numpy as np

from wintab.measure import polefit

TARGET_F3DB = 40e6
TARGET_Q = 1.3
WINDOW = 0.05
NEAREST_BUDGET = 0.036
NEAREST_TARGET = 0.035
MARGIN_MIN = 0.02
SECTION_FACTOR = 0.92

MIM_UNIT = 93.4e-15
C1_UNITS = 22
C2_UNITS = 13

SWITCH_REFERENCE_WIDTH = 10.0
UNIT_LENGTH_MIN = 0.5
WIDTH_OFFSET = 0.006

# Device corners from `signoff sim signoff/biquad.toml device_corners --schematic --corner NAME`
# (benches/device_corners.sp), and for fast_1v08 the fast corner with `--at vdd=1.08`.
# Resistances are in ohm: rppd units of w 1 um at l 0.5 and 1 um, from which the sheet and head
# resistance of every drawn segment follow, the unit of the first bank (w 3.36 um, l 0.5 um), and
# the 10 um / 0.13 um switch (ng 2) with its source at 0.28 VDD. The MIM unit (7.84 um square) is
# in fF. wiring is what the extracted bank adds for each unit of string, in ohm: the code 7 less
# code 0 difference of `signoff sim signoff/biquad.toml bank --corner NAME --samples 0` less that
# of the same bench with --schematic, over 23 units. The corners without a run of their own take
# the figure of the corner at the same temperature and rppd corner.
DEVICE_CORNERS = {
    "tt": {"vdd": 1.2, "w10_l05": 198.46, "w10_l10": 326.92, "unit": 59.386, "switch": 131.58, "mim": 93.453, "wiring": 0.383},
    "slow": {"vdd": 1.08, "w10_l05": 207.68, "w10_l10": 351.89, "unit": 62.171, "switch": 221.22, "mim": 102.71, "wiring": 0.47},
    "fast": {"vdd": 1.32, "w10_l05": 188.96, "w10_l10": 303.46, "unit": 56.524, "switch": 90.874, "mim": 84.213, "wiring": 0.33},
    "slow_cold": {"vdd": 1.08, "w10_l05": 214.4, "w10_l10": 354.35, "unit": 64.161, "switch": 240.57, "mim": 102.65, "wiring": 0.335},
    "fast_hot_low": {"vdd": 1.08, "w10_l05": 181.47, "w10_l10": 299.45, "unit": 54.303, "switch": 155.99,
                     "mim": 84.264, "wiring": 0.465},
    "slow_mos_fast_rc": {"vdd": 1.08, "w10_l05": 181.47, "w10_l10": 299.45, "unit": 54.303, "switch": 221.22,
                         "mim": 84.264, "wiring": 0.465},
    "fast_mos_slow_rc": {"vdd": 1.32, "w10_l05": 214.4, "w10_l10": 354.35, "unit": 64.161, "switch": 90.874,
                         "mim": 102.65, "wiring": 0.335},
    "fast_1v08": {"vdd": 1.08, "w10_l05": 188.96, "w10_l10": 303.46, "unit": 56.524, "switch": 149.3,
                  "mim": 84.213, "wiring": 0.33},
}
DRAWN_UNIT = (3.36, 0.5)

# Op-amps in their own feedback networks on the schematic, DC gain in dB and |A(f0)| f0 in Hz, from
# `signoff sim signoff/biquad.toml oa1_loop oa2_loop --schematic --corner NAME` (fast_1v08: --at vdd=1.08).
# The benches print both end codes, and each entry is their mean gain and geometric-mean product,
# which stands for the middle of the code range. OPAMP_DIGEST is the digest of the cells and leads
# that the benches ran with (`python -m wintab.design.filter --digest 1.58 2.82`).
OPAMP_LEADS = (1.58, 2.82)
OPAMP_DIGEST = "52144f365f454a26"
OPAMP_CORNERS = {
    "tt": ((43.45, 675.6e6), (44.72, 670.1e6)),
    "slow": ((39.87, 467.4e6), (40.73, 453.1e6)),
    "fast": ((44.92, 918.2e6), (46.3, 929.9e6)),
    "slow_cold": ((45.31, 740.4e6), (46.74, 764.8e6)),
    "fast_hot_low": ((33.17, 487.9e6), (34.16, 477.0e6)),
    "slow_mos_fast_rc": ((38.85, 536.2e6), (39.6, 509.9e6)),
    "fast_mos_slow_rc": ((45.96, 792.3e6), (47.45, 814.6e6)),
    "fast_1v08": ((43.99, 875.8e6), (45.33, 884.6e6)),
}

# In the section each op-amp sees more load and more summing-node capacitance than in its own
# network. Both were fitted to f-3dB and the pole Q of all eight codes in the section's ac bench
# at tt on the schematic (`signoff sim signoff/biquad.toml ac --schematic --corner tt
# --samples 0`) with the op-amps before the phase-margin repair. With the present op-amps the
# model reads the pole Q 0.005 to 0.010 and f-3dB 0.5 to 0.8% high at tt. The op-amp figures come from
# benches fed by ideal 25 uA references, so the model does not follow the section's bias at the
# crossings.
LOADING = 0.94
SUMMING = (2.1e-12, 1.4e-12)

# Phase lead: rppd of 2 um width in series with C1 and C2, the same time constant on both
LEAD_WIDTH = 2.0
LEAD_LENGTHS = (1.58, 2.82)

# Bottom-plate wiring capacitance of C1 and C2 for a differential signal, worse side, from the
# extracted arrays (`signoff run signoff/biquad.toml --only pex`). The bottom
# plate sits on the lead's inner node, where Cb lengthens the lead's time constant from RL C to
# RL (C + Cb), so the drawn leads are shorter than the schematic's centred ones in proportion.
PLATE_CAPACITANCE = (134.0e-15, 95.3e-15)

# Limits of the q row
Q_MIN = 1.17
Q_MAX = 1.43

# Pole Q of the section's schematic with leads of SCHEMATIC_LEADS, least and greatest over the
# eight codes, from `signoff sim signoff/biquad.toml ac --schematic --corner NAME --samples 0`. Each
# table keeps the digest of the netlist it was measured on (`python -m wintab.design.filter --digest
# LEAD1 LEAD2`), which the tests compare with the generator's.
SCHEMATIC_LEADS = (1.58, 2.82)
SCHEMATIC_DIGEST = "52144f365f454a26"
SCHEMATIC_POLE_Q = {
    "tt": (1.2963, 1.3054),
    "slow": (1.3075, 1.3354),
    "fast": (1.2783, 1.2867),
    "slow_cold": (1.3086, 1.3184),
    "fast_hot_low": (1.2677, 1.3012),
    "slow_mos_fast_rc": (1.3503, 1.4046),
    "fast_mos_slow_rc": (1.236, 1.2551),
}

# The same with longer leads, which gives the centring its measured slope
EARLIER_LEADS = (1.7, 3.03)
EARLIER_DIGEST = "299b5e775bf4ee8a"
EARLIER_POLE_Q = {
    "tt": (1.2801, 1.285),
    "slow": (1.2939, 1.3146),
    "fast": (1.2604, 1.2734),
    "slow_cold": (1.293, 1.2982),
    "fast_hot_low": (1.2559, 1.2832),
    "slow_mos_fast_rc": (1.3362, 1.3821),
    "fast_mos_slow_rc": (1.2174, 1.2422),
}


class FilterError(ValueError):
    pass


def table_digest(leads, cells=None):
    """Digest of the section's schematic at the given leads in um, every subcell included.

    A pole-Q table keeps the digest of the netlist it was measured on, so a table taken with
    other op-amps, banks, arrays or leads no longer matches the generator."""
    from wintab.blocks import biquad

    if len(leads) != 2:
        raise FilterError(f"expected two lead lengths, got {leads!r}")
    first, second = (_positive("lead length", value) for value in leads)
    section = biquad.Biquad(lead1_length=first * 1e-6, lead2_length=second * 1e-6)
    cells = section.cells() if cells is None else cells
    text = section.spice() + "".join(cell.spice() for cell in sorted(cells, key=lambda cell: cell.name))
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FilterError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise FilterError(f"{name}: {value!r} is not a positive finite number")
    return float(value)


# Section response
def natural_frequency(r, c1, c2):
    """f0 in Hz of the Thomas loop with every resistor equal to r."""
    r, c1, c2 = _positive("r", r), _positive("c1", c1), _positive("c2", c2)
    return 1 / (2 * math.pi * r * math.sqrt(c1 * c2))


def quality(c1, c2):
    return math.sqrt(_positive("c1", c1) / _positive("c2", c2))


def response(frequency, r, c1, c2):
    """H at a frequency, from (inp - inn) to (lpp - lpn) with the ports as built."""
    w0 = 2 * math.pi * natural_frequency(r, c1, c2)
    q = quality(c1, c2)
    s = 2j * math.pi * _positive("frequency", frequency)
    return w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def f3db_ratio(q):
    """f-3dB over f0 of a second-order lowpass."""
    q = _positive("q", q)
    a = 1 - 1 / (2 * q * q)
    return math.sqrt(a + math.sqrt(a * a + 1))


def f3db(r, c1, c2, factor=SECTION_FACTOR):
    return _positive("factor", factor) * natural_frequency(r, c1, c2) * f3db_ratio(quality(c1, c2))


def ideal_resistance(f, c1, c2, factor=SECTION_FACTOR):
    """The resistance that puts f-3dB at f."""
    return f3db(1.0, c1, c2, factor) / _positive("f", f)


# Section with real integrators
@dataclasses.dataclass(frozen=True)
class Amplifier:
    """Op-amp of a DC gain in dB, a gain-bandwidth product in Hz and a second pole in Hz."""
    gain_db: float
    gbw: float
    pole: float = math.inf

    def gain(self, s):
        low = 10 ** (_positive("gain_db", self.gain_db) / 20)
        second = 1 if self.pole == math.inf else 1 + s / (2 * math.pi * _positive("pole", self.pole))
        return low / (1 + s * low / (2 * math.pi * _positive("gbw", self.gbw))) / second


@dataclasses.dataclass(frozen=True)
class Section:
    """The Thomas loop with every bank at r, lead resistors in series with C1 and C2,
    shunt capacitance on each summing node, and single-pole op-amps."""
    r: float
    c1: float
    c2: float
    lead1: float = 0.0
    lead2: float = 0.0
    sum1: float = 0.0
    sum2: float = 0.0
    first: Amplifier = None
    second: Amplifier = None

    def response(self, frequency):
        """(lpp - lpn)/(inp - inn), from the differential half circuit."""
        r, c1, c2 = _positive("r", self.r), _positive("c1", self.c1), _positive("c2", self.c2)
        s = 2j * math.pi * _positive("frequency", frequency)
        first = self.first.gain(s) if self.first else math.inf
        second = self.second.gain(s) if self.second else math.inf
        branch1 = 1 / (self.lead1 + 1 / (s * c1))
        branch2 = 1 / (self.lead2 + 1 / (s * c2))

        # Integrator: bp through R2 and lp through C2 meet at a summing node held by OA2
        load2 = (1 / r + branch2 + s * self.sum2) / second
        bandpass = -r * (branch2 + load2)

        # Lossy integrator: input, bp through Rq and C1, and -lp through the crossed R3
        load1 = (3 / r + branch1 + s * self.sum1) / first
        return -(1 / r) / (bandpass * (1 / r + branch1 + load1) - 1 / r)

    def pole_figures(self):
        """f-3dB, the pole Q and the 90 degree reading, from the ac bench's sweep and its pole fit."""
        frequency = np.array(sweep())
        response = np.array([self.response(f) for f in frequency])
        try:
            figures = polefit.pole_q(frequency, response)
        except polefit.FitError as error:
            raise FilterError(f"pole fit of the model: {error}") from error
        return figures["f3db"], figures["q"], figures["q90"]

    def figures(self, reference=100e3):
        """f-3dB and the 90 degree reading: the gain where the phase has moved 90 degrees."""
        start = self.response(reference)
        gain0, phase0 = abs(start), cmath.phase(start)

        def moved(frequency):
            angle = cmath.phase(self.response(frequency) / start)
            return -angle if angle <= 0 else 2 * math.pi - angle

        # Bracket the first crossing, because far above the band the phase wraps past a full turn
        def first(function, low):
            for index in range(1, 121):
                high = low * 10 ** (index / 20)
                if function(high) > 0:
                    return _bisect(function, high / 10 ** 0.05, high)
            raise FilterError(f"no crossing above {low:g} Hz")

        f90 = first(lambda f: moved(f) - math.pi / 2, reference)
        f3db_point = first(lambda f: -(abs(self.response(f)) / gain0 - 1 / math.sqrt(2)), reference)
        return f3db_point, abs(self.response(f90)) / gain0


def sweep(start=100e3, stop=150e6, per_decade=60):
    """The ac bench's frequencies."""
    count = int(math.floor(per_decade * math.log10(stop / start) + 1e-9)) + 1
    return [start * 10 ** (index / per_decade) for index in range(count)]


def _bisect(function, low, high, steps=200):
    """Root of a function that is negative at low and positive at high, on a log scale."""
    if not function(low) < 0 < function(high):
        raise FilterError(f"no crossing between {low:g} and {high:g} Hz")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# Device corners
@dataclasses.dataclass(frozen=True)
class DeviceCorner:
    name: str
    vdd: float
    unit: float
    switch: float
    mim: float
    wiring: float
    sheet: float
    head: float

    @classmethod
    def from_table(cls, name, row):
        if not isinstance(row, dict):
            raise FilterError(f"{name}: {row!r} is not a table of figures")
        wanted = ("vdd", "w10_l05", "w10_l10", "unit", "switch", "mim", "wiring")
        missing = [key for key in wanted if key not in row]
        if missing:
            raise FilterError(f"{name}: missing {', '.join(missing)}")
        values = {key: _positive(f"{name}.{key}", row[key]) for key in wanted}
        body = values["w10_l10"] - values["w10_l05"]
        if body <= 0:
            raise FilterError(f"{name}: the longer unit is not the larger resistance")
        sheet = body * (1 + WIDTH_OFFSET) / 0.5
        head = values["w10_l05"] - body
        return cls(name, values["vdd"], values["unit"], values["switch"], values["mim"] * 1e-15,
                   values["wiring"], sheet, head)

    def unit_resistance(self, width, length):
        """rppd unit of width and length in um, from the fitted sheet and head resistance."""
        width, length = _positive("width", width), _positive("length", length)
        return self.sheet * length / (width + WIDTH_OFFSET) + self.head / width


def corners(table=None):
    table = DEVICE_CORNERS if table is None else table
    if not table:
        raise FilterError("no device corners")
    return {name: DeviceCorner.from_table(name, row) for name, row in table.items()}


def amplifiers(table=None, loading=LOADING):
    """OA1 and OA2 at each corner, their gain-bandwidth derated by the section's load."""
    table = OPAMP_CORNERS if table is None else table
    if not table:
        raise FilterError("no op-amp corners")
    result = {}
    for name, pair in table.items():
        if len(pair) != 2:
            raise FilterError(f"{name}: expected OA1 and OA2")
        result[name] = tuple(Amplifier(_positive(f"{name} gain", gain), _positive(f"{name} gbw", gbw) * loading)
                             for gain, gbw in pair)
    return result


# Code ladder
@dataclasses.dataclass
class Ladder:
    counts: tuple
    switch_widths: tuple
    corners: dict
    factor: float = SECTION_FACTOR
    unit: tuple = DRAWN_UNIT
    amplifiers: dict = None
    leads: tuple = LEAD_LENGTHS
    segments: tuple = None

    def __post_init__(self):
        if len(self.counts) != len(self.switch_widths) or len(self.counts) < 2:
            raise FilterError("counts and switch widths do not pair up")
        for index, count in enumerate(self.counts):
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise FilterError(f"counts[{index}]: {count!r} is not a whole unit count")
            if index and count <= self.counts[index - 1]:
                raise FilterError(f"counts[{index}]: {count} does not grow")
        for index, width in enumerate(self.switch_widths):
            _positive(f"switch_widths[{index}]", width)
        if not self.corners:
            raise FilterError("no device corners")
        _positive("factor", self.factor)
        if self.segments is not None:
            self._tap_segments()

    def _tap_segments(self):
        """For each tap, the segments from the top of the string to it."""
        reached, taps = 0, []
        for index, segment in enumerate(self.segments):
            if len(segment) != 3:
                raise FilterError(f"segments[{index}]: expected units, width and length")
            count, width, length = segment
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise FilterError(f"segments[{index}]: {count!r} is not a whole unit count")
            _positive(f"segments[{index}] width", width)
            _positive(f"segments[{index}] length", length)
            reached += count
            if reached in self.counts:
                taps.append(index + 1)
        if len(taps) != len(self.counts):
            raise FilterError(f"segments: taps fall at {len(taps)} of the {len(self.counts)} counts")
        return taps

    def unit_resistance(self, corner):
        """The drawn unit as measured, any other size from the sheet and head fit."""
        device = self._corner(corner)
        if tuple(self.unit) == DRAWN_UNIT:
            return device.unit
        return device.unit_resistance(*self.unit)

    def strings(self, corner):
        """Resistance of the string from the top to each tap, wiring excluded."""
        device = self._corner(corner)
        if self.segments is None:
            unit = self.unit_resistance(corner)
            return [count * unit for count in self.counts]
        each = [device.unit_resistance(width, length) for _, width, length in self.segments]
        return [sum(each[:end]) for end in self._tap_segments()]

    def resistances(self, corner):
        """R_k in ohm at a corner: the string to each tap with its wiring, plus its switch."""
        device = self._corner(corner)
        return [string + count * device.wiring + device.switch * SWITCH_REFERENCE_WIDTH / width
                for string, count, width in zip(self.strings(corner), self.counts, self.switch_widths)]

    def frequencies(self, corner):
        """f-3dB of every code, from the section model where the op-amps are known at the corner."""
        if self.amplifiers is not None:
            return [self.factor * self.section(corner, code).figures()[0] for code in range(len(self.counts))]
        device = self._corner(corner)
        c1 = C1_UNITS * device.mim
        c2 = C2_UNITS * device.mim
        return [f3db(r, c1, c2, self.factor) for r in self.resistances(corner)]

    def qualities(self, corner):
        """The pole Q of every code."""
        return [self.section(corner, code).pole_figures()[1] for code in range(len(self.counts))]

    def section(self, corner, code, wiring=True):
        """The section at a corner and code: banks, capacitors, leads, summing nodes and op-amps."""
        if self.amplifiers is None or corner not in self.amplifiers:
            raise FilterError(f"no op-amp figures at {corner!r}")
        device = self._corner(corner)
        resistance = self.resistances(corner)[code]
        if not wiring:
            resistance -= self.counts[code] * device.wiring
        first, second = self.amplifiers[corner]
        return Section(resistance, C1_UNITS * device.mim, C2_UNITS * device.mim,
                       device.unit_resistance(LEAD_WIDTH, self.leads[0]),
                       device.unit_resistance(LEAD_WIDTH, self.leads[1]),
                       SUMMING[0], SUMMING[1], first, second)

    def _corner(self, name):
        if name not in self.corners:
            raise FilterError(f"unknown corner {name!r}")
        return self.corners[name]

    def nearest_error(self, corner="tt"):
        """Worst distance of the nearest code from a target anywhere between two codes."""
        return worst_nearest_error(self.frequencies(corner))

    def margins(self, corner):
        """Span left beyond a corner at the fast end of the codes (code 0) and the slow end (code 7)."""
        error = max(self.nearest_error(name) for name in self.corners)
        frequencies = self.frequencies(corner)
        low_end = frequencies[0] / (TARGET_F3DB * (1 - error)) - 1
        high_end = TARGET_F3DB * (1 + error) / frequencies[-1] - 1
        return low_end, high_end

    def report(self, names=None):
        names = list(self.corners) if names is None else names
        rows = {}
        for name in names:
            low_end, high_end = self.margins(name)
            rows[name] = {"r": self.resistances(name), "f3db": self.frequencies(name),
                          "code0_margin": low_end, "code7_margin": high_end}
        return rows

    def worst_margins(self, names):
        """The least code 0 and code 7 margins over the corners named, with the corner of each."""
        if not names:
            raise FilterError("no corner to judge")
        low = min(((self.margins(name)[0], name) for name in names))
        high = min(((self.margins(name)[1], name) for name in names))
        return low, high

    def check(self, names, minimum=MARGIN_MIN):
        (low, low_corner), (high, high_corner) = self.worst_margins(names)
        if low < minimum:
            raise FilterError(f"code 0 leaves {low * 100:.2f}% beyond {low_corner}, under {minimum * 100:g}%")
        if high < minimum:
            raise FilterError(f"code 7 leaves {high * 100:.2f}% beyond {high_corner}, under {minimum * 100:g}%")
        return (low, low_corner), (high, high_corner)


def worst_nearest_error(frequencies):
    if len(frequencies) < 2:
        raise FilterError("a ladder needs two codes")
    worst = 0.0
    for high, low in zip(frequencies, frequencies[1:]):
        _positive("f", high)
        _positive("f", low)
        if not high > low:
            raise FilterError("the codes do not fall in frequency")
        step = high / low
        worst = max(worst, (step - 1) / (step + 1))
    return worst


# Unit counts
def best_counts(first, last, codes=8):
    """Counts from first to last units whose largest step is least."""
    if not (isinstance(first, int) and isinstance(last, int)) or first < 1 or last < first + codes - 1:
        raise FilterError(f"no ladder of {codes} codes from {first!r} to {last!r} units")
    best = {first: (1.0, (first,))}
    for _ in range(codes - 1):
        following = {}
        for count, (step, path) in best.items():
            for nxt in range(count + 1, last + 1):
                candidate = (max(step, nxt / count), path + (nxt,))
                if nxt not in following or candidate < following[nxt]:
                    following[nxt] = candidate
        best = following
    return best[last][1]


def widest_counts(first, budget=NEAREST_TARGET, codes=8, step=1.07):
    """The ladder from first units with the widest span whose nearest-code error fits the budget."""
    chosen = None
    ideal = round(first * step ** (codes - 1))
    for last in range(first + codes - 1, ideal + 1):
        counts = best_counts(first, last, codes)
        steps = [b / a for a, b in zip(counts, counts[1:])]
        error = max((s - 1) / (s + 1) for s in steps)
        if error <= budget:
            chosen = counts
    return chosen


def centred_width(counts, switch_widths, table, names, length=UNIT_LENGTH_MIN):
    """Unit width in um, on a 0.01 um grid, that best balances the two end margins."""
    best = None
    for step in range(50, 1001):
        ladder = Ladder(tuple(counts), tuple(switch_widths), table, unit=(step / 100, length))
        (low, _), (high, _) = ladder.worst_margins(names)
        if best is None or min(low, high) > best[0]:
            best = (min(low, high), step / 100, ladder)
    return best[1], best[2]


def study(firsts=(20, 25, 30, 35, 40, 42, 45, 50), column_gap=0.85, row_height=2.62):
    """Nearest-code error, span, margins and string area for each unit count at code 0."""
    from wintab.primitives.rppd_array import RppdArray
    table = corners()
    names = [name for name, corner in table.items() if corner.vdd == 1.08]
    rows = []
    for first in firsts:
        counts = widest_counts(first)
        if counts is None:
            rows.append({"first": first, "counts": None})
            continue
        widths = RppdArray(taps=counts, row_units=1).switch_widths()
        width, ladder = centred_width(counts, widths, table, names)
        (low, _), (high, _) = ladder.worst_margins(names)
        units_drawn = counts[-1] * (1 + 2 / 13)
        rows.append({"first": first, "counts": counts, "error": ladder.nearest_error(),
                     "span": counts[-1] / counts[0], "width": width, "code0_margin": low,
                     "code7_margin": high, "string_um2": units_drawn * (width + column_gap) * row_height})
    return rows


def string_segments(string):
    """(units, width, length) of each drawn segment of a bank's string, in um."""
    length = round(string.unit_length * 1e6, 4)
    return tuple((count, string.segment_width(count), length) for count, _, _ in string.segments())


def drawn_ladder(string=None):
    from wintab.blocks.bank import Bank
    string = Bank().string if string is None else string
    return Ladder(string.taps, tuple(string.switch_widths()), corners(), factor=1.0,
                  amplifiers=amplifiers(), segments=string_segments(string))


def centred_unit_width(names, length=None, low=4.0, high=20.0, steps=14):
    """Width in um of the one-unit segment that balances the code 0 and code 7 margins."""
    from wintab.blocks.bank import Bank
    string = Bank().string
    if length is not None:
        string = dataclasses.replace(string, unit_length=length * 1e-6)
    for _ in range(steps):
        middle = (low + high) / 2
        trial = dataclasses.replace(string, unit_width=middle * 1e-6)
        (code0, _), (code7, _) = drawn_ladder(trial).worst_margins(names)
        print(f"unit width {middle:.4f} um: code 0 {code0 * 100:.2f}%, code 7 {code7 * 100:.2f}%", flush=True)

        # A wider unit lowers every R, which helps code 0 and costs code 7
        if code0 < code7:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def lead_time_constant(ladder, leads, corner="tt"):
    """The time constant of the C1 lead in s, at a corner."""
    device = ladder._corner(corner)
    return device.unit_resistance(LEAD_WIDTH, leads[0]) * C1_UNITS * device.mim


def lead_lengths_for(ladder, tau, corner="tt"):
    """rppd lengths in um of both leads at one time constant."""
    device = ladder._corner(corner)

    def length(resistance):
        return (resistance - device.head / LEAD_WIDTH) * (LEAD_WIDTH + WIDTH_OFFSET) / device.sheet

    return length(tau / (C1_UNITS * device.mim)), length(tau / (C2_UNITS * device.mim))


def plate_sized(ladder, lengths, plates=PLATE_CAPACITANCE, corner="tt"):
    """Lead lengths in um that give, with the bottom-plate capacitance, the time constants that
    lengths give without it."""
    device = ladder._corner(corner)
    if len(lengths) != 2 or len(plates) != 2:
        raise FilterError(f"expected two leads and two plate capacitances, got {lengths!r} and {plates!r}")
    sized = []
    for length, plate, units in zip(lengths, plates, (C1_UNITS, C2_UNITS)):
        capacitance = units * device.mim
        if isinstance(plate, bool) or not isinstance(plate, (int, float)) or not 0 <= plate < capacitance:
            raise FilterError(f"plate capacitance {plate!r} is not between 0 and the array's {capacitance:.4g} F")
        resistance = device.unit_resistance(LEAD_WIDTH, length) * capacitance / (capacitance + plate)
        sized.append((resistance - device.head / LEAD_WIDTH) * (LEAD_WIDTH + WIDTH_OFFSET) / device.sheet)
    if min(sized) <= 0:
        raise FilterError(f"no lead is short enough for plates of {plates!r}")
    return tuple(sized)


def pole_q_at(ladder, tau, corner="tt", code=3):
    """The model's pole Q with both leads at a time constant."""
    trial = dataclasses.replace(ladder, leads=lead_lengths_for(ladder, tau, corner))
    return trial.section(corner, code, wiring=False).pole_figures()[1]


def q_extremes(measured):
    """The least and the greatest pole Q over every corner of a table, with the corner of each."""
    if not measured:
        raise FilterError("no measured pole Q")
    least, greatest = None, None
    for name, values in measured.items():
        if len(values) != 2:
            raise FilterError(f"{name}: expected the least and the greatest pole Q")
        low, high = (_positive(f"{name} pole Q", value) for value in values)
        if low > high:
            raise FilterError(f"{name}: the least pole Q {low} is above the greatest {high}")
        if least is None or low < least[0]:
            least = (low, name)
        if greatest is None or high > greatest[0]:
            greatest = (high, name)
    return least, greatest


def centred_leads(ladder, measured=None, leads=None, limits=(Q_MIN, Q_MAX), corner="tt", code=3):
    """Lead lengths in um that leave equal margins to both Q limits over the measured corners.

    The schematic's pole Q at every corner moves with the lead as the model's does at tt, so
    every measured extreme is shifted by the model's change from the measured leads."""
    measured = SCHEMATIC_POLE_Q if measured is None else measured
    leads = SCHEMATIC_LEADS if leads is None else leads
    (least, _), (greatest, _) = q_extremes(measured)
    low_limit, high_limit = limits
    shift = ((high_limit - greatest) - (least - low_limit)) / 2
    start = lead_time_constant(ladder, leads, corner)
    wanted = pole_q_at(ladder, start, corner, code) + shift

    # A longer lead lowers Q
    low, high = start / 4, start * 4
    if not pole_q_at(ladder, low, corner, code) > wanted > pole_q_at(ladder, high, corner, code):
        raise FilterError("no lead gives the centred Q")
    for _ in range(50):
        middle = math.sqrt(low * high)
        if pole_q_at(ladder, middle, corner, code) > wanted:
            low = middle
        else:
            high = middle
    lengths = lead_lengths_for(ladder, math.sqrt(low * high), corner)
    return lengths, (least + shift - low_limit, high_limit - greatest - shift)


def centred_by_slope(ladder, first=None, second=None, limits=(Q_MIN, Q_MAX), corner="tt"):
    """Lead lengths in um that leave equal margins to both Q limits, interpolated in the lead's
    time constant between two measured tables, each given as (leads, table)."""
    first = (SCHEMATIC_LEADS, SCHEMATIC_POLE_Q) if first is None else first
    second = (EARLIER_LEADS, EARLIER_POLE_Q) if second is None else second
    low_limit, high_limit = limits
    points = []
    for leads, table in (first, second):
        (least, _), (greatest, _) = q_extremes(table)
        points.append((lead_time_constant(ladder, leads, corner),
                       ((high_limit - greatest) - (least - low_limit)) / 2))
    (tau_a, shift_a), (tau_b, shift_b) = points
    if tau_a == tau_b or shift_a == shift_b:
        raise FilterError("the two tables give no slope of the pole Q against the lead")
    # A longer lead lowers Q, so the shift that centres it grows with the lead
    if (shift_b - shift_a) / (tau_b - tau_a) < 0:
        raise FilterError("the pole Q rises with the lead in the two tables")
    return lead_lengths_for(ladder, tau_a - shift_a * (tau_b - tau_a) / (shift_b - shift_a), corner)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--digest"]:
        if len(argv) != 3:
            raise SystemExit("usage: python -m wintab.design.filter --digest LEAD1_UM LEAD2_UM")
        print(table_digest((float(argv[1]), float(argv[2]))))
        return
    ladder = drawn_ladder()
    print(f"counts {ladder.counts}, switches {ladder.switch_widths} um, factor {ladder.factor}")
    print(f"nearest-code error {ladder.nearest_error() * 100:.2f}% at tt")
    for name, row in ladder.report().items():
        resistances = " ".join(f"{value:6.0f}" for value in row["r"])
        frequencies = " ".join(f"{value / 1e6:5.2f}" for value in row["f3db"])
        print(f"{name:17s} R {resistances}  f-3dB {frequencies} MHz  "
              f"margins {row['code0_margin'] * 100:5.2f}% {row['code7_margin'] * 100:5.2f}%")
    low_supply = [name for name, corner in ladder.corners.items() if corner.vdd == 1.08]
    (low, low_corner), (high, high_corner) = ladder.check(low_supply)
    print(f"at 1.08 V: code 0 keeps {low * 100:.2f}% beyond {low_corner}, "
          f"code 7 keeps {high * 100:.2f}% beyond {high_corner}")

    # Unit count study
    print("N0  counts                             error  span   w um  code0  code7  string um2")
    for row in study():
        if row["counts"] is None:
            print(f"{row['first']:3d}  no ladder within {NEAREST_TARGET * 100:g}%")
            continue
        print(f"{row['first']:3d}  {str(row['counts']):34s} {row['error'] * 100:5.2f}% {row['span']:5.3f} "
              f"{row['width']:5.2f} {row['code0_margin'] * 100:5.2f}% {row['code7_margin'] * 100:5.2f}% "
              f"{row['string_um2']:7.0f}")


if __name__ == "__main__":
    main()
