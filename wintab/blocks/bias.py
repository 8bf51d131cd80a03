# Bias references and vcm divider

import dataclasses
import math

from wintab import dense, units
from wintab.devices import Mim, Mos, Resistor
from wintab.primitives.mirror import Branch, Mirror

PORTS = ["ibp1", "ibp2", "ibo1", "ibo2", "vcm", "vdd", "vss"]

SHEET = 260.0
RESISTOR_WIDTH = 0.5
SEGMENT_MAX = 15.0
MIM_DENSITY = 1.5e-15


@dataclasses.dataclass
class Bias(units.Checked):
    name: str = "bias"

    # Currents at the typical corner
    output_current: float = units.field(units.CURRENT, 25e-6)
    reference_current: float = units.field(units.CURRENT, 12.5e-6)
    sense_current: float = units.field(units.CURRENT, 12.5e-6)
    unit_current: float = units.field(units.CURRENT, 6.25e-6)
    beta_ratio: int = units.field(units.COUNT, 4)

    # Units of the mirrors
    nmos_width: float = units.field(units.WIDTH, 4e-6)
    nmos_length: float = units.field(units.LENGTH, 1e-6)
    sink_width: float = units.field(units.WIDTH, 0.8e-6)
    pmos_width: float = units.field(units.WIDTH, 4e-6)
    pmos_length: float = units.field(units.LENGTH, 2e-6)

    # Vsg reference and its amplifier
    reference_width: float = units.field(units.WIDTH, 3e-6)
    reference_length: float = units.field(units.LENGTH, 0.5e-6)
    pair_width: float = units.field(units.WIDTH, 8e-6)
    pair_length: float = units.field(units.LENGTH, 1e-6)
    load_width: float = units.field(units.WIDTH, 1e-6)
    load_length: float = units.field(units.LENGTH, 2e-6)

    # Passives
    beta_resistor: float = units.field(units.RESISTANCE, 7.0e3)
    sense_resistor: float = units.field(units.RESISTANCE, 39.7e3)
    startup_resistor: float = units.field(units.RESISTANCE, 50e3)
    divider_unit: float = units.field(units.RESISTANCE, 2.34e3)
    divider_top: int = units.field(units.COUNT, 18)
    divider_bottom: int = units.field(units.COUNT, 7)
    kick: float = units.field(units.CAPACITANCE, 600e-15)
    compensation: float = units.field(units.CAPACITANCE, 340e-15)

    ports = PORTS

    def __post_init__(self):
        super().__post_init__()
        self.counts()

    # Unit counts from the current ratios
    def counts(self):
        values = {
            "reference": self.reference_current / self.unit_current,
            "output": self.output_current / self.unit_current,
            "sense": self.sense_current / self.unit_current,
        }
        counts = {}
        for label, value in values.items():
            count = round(value)
            if count < 1 or abs(count - value) > 1e-6 * value:
                raise units.QuantityError(
                    f"{self.name}: {label} current is {value:.4g} unit currents, not a whole number of units")
            counts[label] = count
        counts["beta"] = self.beta_ratio * counts["reference"]
        return counts

    def vcm_ratio(self):
        return self.divider_bottom / (self.divider_top + self.divider_bottom)

    def mirrors(self):
        count = self.counts()
        reference = Mirror(
            name="reference", kind="nmos", unit_width=self.nmos_width, length=self.nmos_length,
            rows=2, gate="vnb", bulk="vss",
            branches=(Branch("MN1", count["reference"], "vnb", "vss"),
                      Branch("MN2", count["beta"], "vpb", "ns"),
                      Branch("MQ1", count["output"], "ibp1", "vss"),
                      Branch("MQ2", count["output"], "ibp2", "vss")))
        sinks = Mirror(
            name="sinks", kind="nmos", unit_width=self.sink_width, length=self.nmos_length,
            gate="nbo", bulk="vss",
            branches=(Branch("MX", count["sense"], "sense", "vss"),
                      Branch("MK", 1, "pref", "vss"),
                      Branch("MO1", count["output"], "ibo1", "vss"),
                      Branch("MO2", count["output"], "ibo2", "vss")))
        sources = Mirror(
            name="sources", kind="pmos", unit_width=self.pmos_width, length=self.pmos_length,
            gate="vpb", bulk="vdd",
            branches=(Branch("MP1", count["reference"], "vpb", "vdd"),
                      Branch("MP2", count["reference"], "vnb", "vdd"),
                      Branch("MPT", 1, "tail", "vdd")))
        return {"reference": reference, "sinks": sinks, "sources": sources}

    def devices(self):
        parts = []
        for mirror in self.mirrors().values():
            parts += mirror.devices()

        def mos(name, kind, w, l, d, g, s, b, ng=1):
            parts.append(Mos(name, kind, round(w * 1e6, 4), round(l * 1e6, 4), ng, d, g, s, b))

        # Vsg reference and its error amplifier. The pair shares the mirror's n-well on vdd, and a
        # well of its own at the tail gave ibo within 0.1% of this at every corner. With the pair on
        # vdd the section's operating point no longer converges directly from its signal nodes alone,
        # so the section benches also set the bias nodes in their .nodeset.
        mos("MPR", "pmos", self.reference_width, self.reference_length, "pref", "pref", "vdd", "vdd")
        mos("MPA", "pmos", self.pair_width, self.pair_length, "nbo", "pref", "tail", "vdd", ng=2)
        mos("MPB", "pmos", self.pair_width, self.pair_length, "ob", "sense", "tail", "vdd", ng=2)
        mos("MNA", "nmos", self.load_width, self.load_length, "nbo", "ob", "vss", "vss")
        mos("MNB", "nmos", self.load_width, self.load_length, "ob", "ob", "vss", "vss")

        # A trickle from the constant-gm core keeps the Vsg loop out of its zero state
        mos("MNJ", "nmos", 0.5e-6, 10e-6, "pref", "vnb", "vss", "vss")

        # Start-up, switched off by the running reference
        mos("MSU2", "nmos", 1e-6, 1e-6, "sug", "vnb", "vss", "vss")
        mos("MSU3", "nmos", 1e-6, 1e-6, "sud", "sug", "vss", "vss")

        parts.extend(self.passives())
        return parts

    def passives(self):
        def string(name, resistance, a, b):
            squares = resistance / SHEET
            total = squares * RESISTOR_WIDTH
            segments = max(1, math.ceil(total / SEGMENT_MAX))
            return Resistor(name, segments, RESISTOR_WIDTH, round(total / segments, 2), a, b)

        def square(capacitance):
            return round(math.sqrt(capacitance / MIM_DENSITY), 2)

        unit_length = round(self.divider_unit / SHEET * RESISTOR_WIDTH, 2)
        return [
            string("RS", self.beta_resistor, "ns", "vss"),
            string("RSU", self.startup_resistor, "vpb", "sud"),
            string("R2", self.sense_resistor, "vdd", "sense"),
            Resistor("RT", self.divider_top, RESISTOR_WIDTH, unit_length, "vdd", "vcm"),
            Resistor("RB", self.divider_bottom, RESISTOR_WIDTH, unit_length, "vcm", "vss"),
            Mim("CSU", square(self.kick), square(self.kick), "sug", "vdd"),
            Mim("CC", square(self.compensation), square(self.compensation), "nbo", "vss"),
        ]

    def spice(self):
        lines = [f"* {self.name}: constant-gm and Vsg/R references with the vcm divider, "
                 "written by wintab.blocks.bias",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [part.spice() for part in self.devices()]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # Floor plan, bottom to top
    def floorplan(self):
        mirrors = self.mirrors()
        reference = mirrors["reference"].floorplan()
        sinks = mirrors["sinks"].floorplan()
        sources = mirrors["sources"].floorplan()
        return [
            (None, reference[0][1] + ["MNA", "MNB"]),
            (None, reference[1][1] + ["MSU2", "MSU3"]),
            (None, sinks[0][1]),
            (None, ["RT", "MNJ"]),
            (None, ["RSU", "R2", "RS", "RB"]),
            ("vdd", sources[0][1] + ["MPR", "MPA", "MPB"]),
        ]

    # The capacitors sit over the mirrors, where their bottom plates on vdd and vss screen the rows
    def draw(self):
        parts = {part.name: part for part in self.devices()}
        drawing, self.pins = dense.draw_rows(self.name, parts, self.floorplan(), self.ports)
        return drawing


def bias():
    return Bias()
