# Two-stage fully differential op-amp

import dataclasses
import math

from wintab import floorplan, gmid, tech, units
from wintab.devices import Mim, Mos, Resistor
from wintab.primitives.cmim_array import kit_coefficients, model_capacitance

ROW_GAP = 0.3
MILLER_WIDTH = 9.0
SHUNT_WIDTH = 3.5
MIM_PADS = 2.2
MIM_GAP = 2.0
CAPACITOR_INSET = 1.0

PORTS = ["inp", "inn", "outp", "outn", "vcm", "ibp", "ibo", "vdd", "vss"]


@dataclasses.dataclass
class Unit:
    w: float
    l: float
    ng: int
    current: float
    gm_id: float


GM_ID = units.Quantity("1/V", 2.0, 30.0)
DIODE_SCALE = units.Quantity("", 0.5, 2.0)


@dataclasses.dataclass
class OpAmp(units.Checked):
    name: str = "opamp_oa1"

    # Targets
    gbw: float = units.field(units.FREQUENCY, 600e6)
    dc_gain: float = units.field(units.GAIN_DB, 50.0)
    phase_margin: float = units.field(units.ANGLE, 55.0)
    cm_phase_margin: float = units.field(units.ANGLE, 45.0)
    noise: float = units.field(units.NOISE, 7.5e-9)

    # Currents
    reference_current: float = units.field(units.CURRENT, 25e-6)
    source_reference: float = units.field(units.CURRENT, 25e-6)
    first_stage_current: float = units.field(units.CURRENT, 150e-6)
    output_current: float = units.field(units.CURRENT, 200e-6)
    cmfb_current: float = units.field(units.CURRENT, 50e-6)

    # Inversion levels and lengths, sized at the typical corner
    pair_gm_id: float = units.field(GM_ID, 19.7)
    pair_length: float = units.field(units.LENGTH, 0.5e-6)
    pair_units: int = units.field(units.COUNT, 4)
    bias_gm_id: float = units.field(GM_ID, 13.3)
    bias_length: float = units.field(units.LENGTH, 0.5e-6)
    source_gm_id: float = units.field(GM_ID, 10.1)
    source_length: float = units.field(units.LENGTH, 0.5e-6)
    load_gm_id: float = units.field(GM_ID, 6.9)
    load_length: float = units.field(units.LENGTH, 0.8e-6)
    driver_gm_id: float = units.field(GM_ID, 15.2)
    driver_length: float = units.field(units.LENGTH, 0.3e-6)
    driver_units: int = units.field(units.COUNT, 2)
    cmfb_gm_id: float = units.field(GM_ID, 9.9)
    cmfb_length: float = units.field(units.LENGTH, 0.3e-6)
    diode_units: int = units.field(units.COUNT, 1)
    diode_scale: float = units.field(DIODE_SCALE, 1.0)

    # Layout: the pair's dummies keep at most this many fingers, and the CMFB pair may share the loads' row
    pair_dummy_fingers: int = units.field(units.COUNT, 1000)
    cmfb_beside_loads: bool = False

    # Passives
    miller: float = units.field(units.CAPACITANCE, 730e-15)
    nulling: float = units.field(units.RESISTANCE, 1226.0)
    sense: float = units.field(units.RESISTANCE, 59.6e3)
    sense_shunt: float = units.field(units.CAPACITANCE, 74.6e-15)
    sense_segment: float = units.field(units.LENGTH, 10e-6)
    cm_break: bool = False

    @property
    def ports(self):
        return PORTS + (["vs", "vsg"] if self.cm_break else [])

    @property
    def sense_gate(self):
        return "vsg" if self.cm_break else "vs"

    def __post_init__(self):
        super().__post_init__()
        self.counts()
        self.size()

    # Unit widths from gm/ID at the typical corner
    def size(self):
        def unit(kind, length, current, gm_id, finger_max=5.0):
            sized = gmid.size(kind, "tt", round(length * 1e6, 3), id=current, gm_id=gm_id,
                              finger_max=finger_max)
            return Unit(sized.w, sized.l, sized.fingers, current, gm_id)

        count = self.counts()
        # Pair fingers are taller than the rest to keep its rows short
        self.pair_unit = unit("pmos", self.pair_length, self.first_stage_current / self.pair_units,
                              self.pair_gm_id, finger_max=10.0)
        # Tall bias fingers keep the row of tails narrower than the output sources
        self.bias_unit = unit("pmos", self.bias_length, self.reference_current, self.bias_gm_id,
                              finger_max=10.0)
        self.source_unit = unit("pmos", self.source_length, self.source_reference, self.source_gm_id)
        self.load_unit = unit("nmos", self.load_length, self.first_stage_current / count["load"],
                              self.load_gm_id)
        self.driver_unit = unit("nmos", self.driver_length, self.output_current / self.driver_units,
                                self.driver_gm_id)
        # Short CMFB fingers keep the drivers above within 20 um of the substrate ring (LU.b)
        self.cmfb_unit = unit("pmos", self.cmfb_length, self.cmfb_current / 4, self.cmfb_gm_id,
                              finger_max=2.4)

        # The loads' drains sit 0.1 to 0.25 V below the CMFB diodes', and the CMFB tail has less
        # headroom than the main tail, so at the drawn ratios the CMFB pair can only balance with
        # the outputs below vcm. Narrow the diodes by the measured shortfall to remove that offset.
        diode_width = round(self.load_unit.w * self.diode_scale / gmid.W_GRID) * gmid.W_GRID
        self.diode_unit = dataclasses.replace(self.load_unit, w=round(diode_width, 6))

    def estimates(self):
        """Hand estimates from the sizing: GBW from gm1/Cc, thermal noise of pair and loads."""
        boltzmann = 1.380649e-23 * 300.15
        gm_pair = self.pair_gm_id * self.first_stage_current
        gm_load = self.load_gm_id * self.first_stage_current
        gbw = gm_pair / (2 * math.pi * self.miller)
        density = math.sqrt(2 * 4 * boltzmann * (2 / 3) / gm_pair * (1 + gm_load / gm_pair))
        return {"gbw": gbw, "gm_pair": gm_pair, "thermal_noise": density}

    # Unit counts from the current ratios
    def counts(self):
        tail = round(2 * self.first_stage_current / self.reference_current)
        cmfb_tail = round(self.cmfb_current / self.reference_current)
        load = round(self.first_stage_current * self.diode_units / (self.cmfb_current / 2))
        source = round(self.output_current / self.source_reference)
        for label, value in (("tail", tail), ("cmfb tail", cmfb_tail), ("load", load), ("source", source)):
            if value < 1:
                raise units.QuantityError(f"{self.name}: {label} ratio rounds to {value}")
        return {"tail": tail, "cmfb_tail": cmfb_tail, "load": load, "source": source}

    def devices(self):
        count = self.counts()
        parts = []

        def mos(name, kind, unit, d, g, s, b):
            parts.append(Mos(name, kind, unit.w, unit.l, unit.ng, d, g, s, b))

        # Bias diodes and tails
        mos("MB1", "pmos", self.bias_unit, "ibp", "ibp", "vdd", "vdd")
        mos("MB2", "pmos", self.source_unit, "ibo", "ibo", "vdd", "vdd")
        for index in range(count["tail"]):
            mos(f"M5_{index + 1}", "pmos", self.bias_unit, "tail", "ibp", "vdd", "vdd")
        for index in range(count["cmfb_tail"]):
            mos(f"M10_{index + 1}", "pmos", self.bias_unit, "ctail", "ibp", "vdd", "vdd")

        # Input pair with its dummies
        for index in range(self.pair_units):
            mos(f"M1_{index + 1}", "pmos", self.pair_unit, "xa", "inp", "tail", "tail")
            mos(f"M2_{index + 1}", "pmos", self.pair_unit, "xb", "inn", "tail", "tail")
        fingers = min(self.pair_dummy_fingers, self.pair_unit.ng)
        dummy = dataclasses.replace(self.pair_unit, ng=fingers,
                                    w=round(self.pair_unit.w / self.pair_unit.ng * fingers, 6))
        for index in range(4):
            mos(f"MD1_{index + 1}", "pmos", dummy, "tail", "vdd", "tail", "tail")

        # Loads and CMFB diodes
        for index in range(count["load"]):
            mos(f"M3_{index + 1}", "nmos", self.load_unit, "xa", "cmc", "vss", "vss")
            mos(f"M4_{index + 1}", "nmos", self.load_unit, "xb", "cmc", "vss", "vss")
        for index in range(self.diode_units):
            mos(f"M11_{index + 1}", "nmos", self.diode_unit, "cmc", "cmc", "vss", "vss")
            mos(f"M12_{index + 1}", "nmos", self.diode_unit, "cmr", "cmr", "vss", "vss")
        for index in range(2):
            mos(f"MD3_{index + 1}", "nmos", self.load_unit, "vss", "vss", "vss", "vss")

        # Output stage
        for index in range(self.driver_units):
            mos(f"M6a_{index + 1}", "nmos", self.driver_unit, "outp", "xa", "vss", "vss")
            mos(f"M6b_{index + 1}", "nmos", self.driver_unit, "outn", "xb", "vss", "vss")
        for index in range(2):
            mos(f"MD6_{index + 1}", "nmos", self.driver_unit, "vss", "vss", "vss", "vss")
        for index in range(count["source"]):
            mos(f"M7a_{index + 1}", "pmos", self.source_unit, "outp", "ibo", "vdd", "vdd")
            mos(f"M7b_{index + 1}", "pmos", self.source_unit, "outn", "ibo", "vdd", "vdd")
        for index in range(2):
            mos(f"MD5_{index + 1}", "pmos", self.bias_unit, "vdd", "vdd", "vdd", "vdd")
            mos(f"MD7_{index + 1}", "pmos", self.source_unit, "vdd", "vdd", "vdd", "vdd")

        # CMFB pair
        mos("M8_1", "pmos", self.cmfb_unit, "cmc", self.sense_gate, "ctail", "ctail")
        mos("M8_2", "pmos", self.cmfb_unit, "cmc", self.sense_gate, "ctail", "ctail")
        mos("M9_1", "pmos", self.cmfb_unit, "cmr", "vcm", "ctail", "ctail")
        mos("M9_2", "pmos", self.cmfb_unit, "cmr", "vcm", "ctail", "ctail")
        for index in range(2):
            mos(f"MD8_{index + 1}", "pmos", self.cmfb_unit, "ctail", "vdd", "ctail", "ctail")

        # Passives
        parts.extend(self.passives())
        return parts

    def passives(self):
        # Lengths from the typical sheet resistance, 260 Ohm per square
        nulling_squares = self.nulling / 260.0
        nulling_width = 1.0
        sense_width = 0.5
        sense_squares = self.sense / 260.0
        sense_segments = max(1, round(sense_squares * sense_width / (self.sense_segment * 1e6)))
        sense_length = round(sense_squares * sense_width / sense_segments, 2)

        # Narrow MIMs of the kit-model capacitance of the square that the plate area alone gives,
        # so the longer edge adds nothing, to stand beside the trunks over the rows
        coefficients = kit_coefficients()

        def plate(capacitance, width):
            side = round((capacitance / 1.5e-15) ** 0.5, 2)
            area, perimeter = coefficients
            target = model_capacitance(side, side, coefficients)
            return width, tech.snap((target - 2 * perimeter * width) / (area * width + 2 * perimeter))

        miller_w, miller_l = plate(self.miller, MILLER_WIDTH)
        shunt_w, shunt_l = plate(self.sense_shunt, SHUNT_WIDTH)

        # The bottom plates face the vss plane, so they go on the outputs. The nulling resistor
        # then stands on the first-stage side, where its node to the top plate carries little
        # capacitance. With the plane on that node, RZ and the plane's 30 to 37 fF cost OA1
        # about 1 degree of phase margin.
        return [
            Resistor("RZa", 1, nulling_width, round(nulling_squares * nulling_width, 2), "xa", "za"),
            Resistor("RZb", 1, nulling_width, round(nulling_squares * nulling_width, 2), "xb", "zb"),
            Resistor("RSa", sense_segments, sense_width, sense_length, "outp", "vs"),
            Resistor("RSb", sense_segments, sense_width, sense_length, "outn", "vs"),
            Mim("CCa", miller_w, miller_l, "za", "outp"),
            Mim("CCb", miller_w, miller_l, "zb", "outn"),
            Mim("CSa", shunt_w, shunt_l, "vs", "outp"),
            Mim("CSb", shunt_w, shunt_l, "vs", "outn"),
        ]

    def spice(self):
        lines = [f"* {self.name}: two-stage op-amp, written by wintab.blocks.opamp",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [part.spice() for part in self.devices()]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # Floor plan, bottom to top: rows of units and the well each row sits in
    def floorplan(self):
        count = self.counts()

        def alternate(first, second, number):
            order = []
            for index in range(number):
                pair = (f"{first}_{index + 1}", f"{second}_{index + 1}")
                order.extend(pair if index % 2 == 0 else pair[::-1])
            return order

        if self.pair_units % 4:
            raise units.QuantityError(f"{self.name}: pair_units must be a multiple of 4")
        half = count["load"] // 2
        loads = alternate("M3", "M4", count["load"])
        diodes = alternate("M11", "M12", self.diode_units)
        sources = alternate("M7a", "M7b", count["source"])
        tails = [f"M5_{index + 1}" for index in range(count["tail"])]
        cmfb_tails = [f"M10_{index + 1}" for index in range(count["cmfb_tail"])]
        split = len(tails) // 2
        drivers = alternate("M6a", "M6b", self.driver_units)
        pair_top, pair_bottom = [], []
        row_units = self.pair_units // 2
        for index in range(0, row_units, 2):
            upper = [index + 1, index + 2]
            lower = [row_units + index + 1, row_units + index + 2]
            pair_top += [f"M1_{upper[0]}", f"M2_{upper[0]}", f"M2_{upper[1]}", f"M1_{upper[1]}"]
            pair_bottom += [f"M2_{lower[0]}", f"M1_{lower[0]}", f"M1_{lower[1]}", f"M2_{lower[1]}"]
        cmfb = ("ctail", ["MD8_1", "M8_1", "M9_1", "M9_2", "M8_2", "MD8_2"])
        first_stage = (None, ["MD3_1"] + loads[:2 * half] + diodes + loads[2 * half:] + ["MD3_2"])
        bottom = [[first_stage, cmfb]] if self.cmfb_beside_loads else [cmfb, first_stage]
        return bottom + [
            (None, ["MD6_1"] + drivers + ["MD6_2"]),
            ("vdd", ["MD7_1"] + sources[:len(sources) // 2] + ["MB2"] + sources[len(sources) // 2:] + ["MD7_2"]),
            ("vdd", ["MD5_1"] + tails[:split] + ["MB1"] + cmfb_tails + tails[split:] + ["MD5_2"]),
            ("tail", ["MD1_1"] + pair_top + ["MD1_2"]),
            ("tail", ["MD1_3"] + pair_bottom + ["MD1_4"]),
            (None, ["RZa", "RSa", "RSb", "RZb"]),
        ]

    def draw(self):
        parts = {}
        for part in self.devices():
            if isinstance(part, Mos) and part.l >= Mos.LEAD_FREE_LENGTH:
                part = dataclasses.replace(part, lead=0)
            parts[part.name] = part
        plan = self.floorplan()

        # Size the rows alone, then stand the capacitors over their upper right
        rows = {name: part for name, part in parts.items() if not isinstance(part, Mim)}
        bare, _ = floorplan.draw_rows(self.name, rows, plan, self.ports, gap=ROW_GAP, inside=True,
                                      compact=True)
        right = floorplan.row_extent(parts, plan, ROW_GAP) + CAPACITOR_INSET
        top = bare.bbox().top - CAPACITOR_INSET
        places = {}
        x = right
        for name in ("CCb", "CCa", "CSb", "CSa"):
            x -= parts[name].w + MIM_PADS
            places[name] = (tech.snap(x), tech.snap(top - parts[name].l))
            x -= MIM_GAP

        drawing, self.pins = floorplan.draw_rows(self.name, parts, plan, self.ports, gap=ROW_GAP,
                                                 inside=True, capacitors=places, compact=True)
        return drawing


def oa1(cm_break=False):
    return OpAmp(name="opamp_oa1" + ("_cmb" if cm_break else ""), cm_break=cm_break,
                 first_stage_current=175e-6, output_current=250e-6, driver_gm_id=15.2, pair_gm_id=20.0,
                 pair_length=0.3e-6, cmfb_current=150e-6, cmfb_gm_id=11.0, diode_units=3, diode_scale=0.91,
                 miller=530e-15, nulling=800.0)


def oa2(cm_break=False):
    return OpAmp(name="opamp_oa2" + ("_cmb" if cm_break else ""), cm_break=cm_break,
                 output_current=275e-6, driver_gm_id=15.1, pair_gm_id=24.0, pair_length=0.3e-6,
                 cmfb_current=100e-6, cmfb_gm_id=11.0, diode_units=2, diode_scale=0.91,
                 miller=525e-15, nulling=850.0, pair_dummy_fingers=2, cmfb_beside_loads=True,
                 sense_segment=7e-6)
