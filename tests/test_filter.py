# Filter formulas and the code ladder

import cmath
import math

import pytest

from wintab.design import filter as design
from wintab.blocks.bank import Bank

C1 = 22 * 93.4e-15
C2 = 13 * 93.4e-15
LOW_SUPPLY = ["slow", "slow_cold", "fast_hot_low", "slow_mos_fast_rc", "fast_1v08"]


@pytest.fixture(scope="module")
def ladder():
    string = Bank().string
    return design.Ladder(string.taps, tuple(string.switch_widths()), design.corners(),
                         segments=design.string_segments(string))


def test_f0_and_q_by_hand():
    print("f0 and Q at 3.2 kOhm against a hand calculation")
    # 2 pi 3200 sqrt(2.0548p 1.2142p) = 3.17592e-8 s
    assert design.natural_frequency(3200, C1, C2) == pytest.approx(31.4870e6, rel=1e-4)
    assert design.quality(C1, C2) == pytest.approx(1.30089, rel=1e-5)
    assert design.f3db_ratio(1.3) == pytest.approx(1.3882, rel=1e-4)
    assert design.f3db_ratio(1 / math.sqrt(2)) == pytest.approx(1.0)


def test_response_sign_and_phase():
    print("H is +1 at DC and -90 degrees at f0")
    low = design.response(1e3, 3200, C1, C2)
    assert low.real == pytest.approx(1.0, rel=1e-6)
    assert abs(low.imag) < 1e-3
    at_f0 = design.response(design.natural_frequency(3200, C1, C2), 3200, C1, C2)
    assert math.degrees(cmath.phase(at_f0)) == pytest.approx(-90.0, abs=1e-6)
    assert abs(at_f0) == pytest.approx(design.quality(C1, C2), rel=1e-9)


def test_ladder_is_segments_plus_switch(ladder):
    print("R_k against the sum of its segments, its wiring and its switch")
    string = Bank().string
    for name, corner in ladder.corners.items():
        each = [corner.unit_resistance(width, length) for _, width, length in design.string_segments(string)]
        ends = [string.base_segments + index for index in range(len(string.taps))]
        expected = [sum(each[:end]) + count * corner.wiring + corner.switch * 10.0 / width
                    for end, count, width in zip(ends, string.taps, string.switch_widths())]
        assert ladder.resistances(name) == pytest.approx(expected, rel=1e-12)
    tt = ladder.resistances("tt")
    assert tt[0] == pytest.approx(2500, rel=0.05)
    assert tt[-1] == pytest.approx(4000, rel=0.05)


def test_units_without_segments_keep_the_unit_formula():
    print("a ladder of units is the unit count times the unit, its wiring and its switch")
    counts, widths = (42, 45, 48), (15.0, 14.0, 13.0)
    units = design.Ladder(counts, widths, design.corners())
    corner = units.corners["tt"]
    expected = [count * (corner.unit + corner.wiring) + corner.switch * 10.0 / width
                for count, width in zip(counts, widths)]
    assert units.resistances("tt") == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("segments, match", [
    (((42, 1.0, 2.0), (3, 3.0, 2.0)), "taps fall at 2 of the 3"),
    (((42, 1.0, 2.0), (3, 3.0), (3, 3.0, 2.0)), "units, width and length"),
    (((42, 1.0, 2.0), (3, -3.0, 2.0), (3, 3.0, 2.0)), "width"),
    (((42, 1.0, 2.0), (3, 3.0, "long"), (3, 3.0, 2.0)), "length"),
    (((42.0, 1.0, 2.0), (3, 3.0, 2.0), (3, 3.0, 2.0)), "whole unit count")])
def test_bad_segments_raise(segments, match):
    with pytest.raises(design.FilterError, match=match):
        design.Ladder((42, 45, 48), (15.0, 14.0, 13.0), design.corners(), segments=segments)


def test_segment_widths_keep_the_unit_ratio():
    print("every segment of the drawn string is within 0.5% of its unit count times one unit")
    string = Bank().string
    corner = design.corners()["tt"]
    unit = corner.unit_resistance(string.unit_width * 1e6, string.unit_length * 1e6)
    for count, width, length in design.string_segments(string):
        assert corner.unit_resistance(width, length) == pytest.approx(count * unit, rel=0.005)


def test_drawn_ladder_meets_its_margins(ladder):
    print("drawn ladder: nearest-code error and margins at 1.08 V")
    assert ladder.nearest_error() <= design.NEAREST_TARGET
    (low, _), (high, _) = ladder.check(LOW_SUPPLY)
    assert low >= design.MARGIN_MIN and high >= design.MARGIN_MIN


def _scaled(ladder, factor):
    return design.Ladder(ladder.counts, ladder.switch_widths, ladder.corners, factor=factor,
                         segments=ladder.segments)


@pytest.mark.parametrize("end", [0, 1])
def test_margin_just_past_two_percent(ladder, end):
    print(f"margin at the {'code 0' if end == 0 else 'code 7'} end across 2%")
    margins = ladder.worst_margins(LOW_SUPPLY)
    margin = margins[end][0]
    # code 0 margin grows with the factor, code 7 margin shrinks
    edge = ladder.factor * ((1 + design.MARGIN_MIN) / (1 + margin)) ** (1 if end == 0 else -1)
    inside = _scaled(ladder, edge * (1.0001 if end == 0 else 0.9999))
    outside = _scaled(ladder, edge * (0.9999 if end == 0 else 1.0001))
    inside.check(LOW_SUPPLY)
    with pytest.raises(design.FilterError, match="code 0" if end == 0 else "code 7"):
        outside.check(LOW_SUPPLY)


def _two_corners(first, second):
    table = {name: dict(design.DEVICE_CORNERS["tt"]) for name in (first, second)}
    table["hot"]["unit"] *= 1.2
    table["cold"]["unit"] *= 0.8
    return design.corners(table)


@pytest.mark.parametrize("order", [("hot", "cold"), ("cold", "hot")])
def test_worst_margin_in_both_orders(ladder, order):
    corners = _two_corners(*order)
    both = design.Ladder(ladder.counts, ladder.switch_widths, corners)
    (low, low_corner), (high, high_corner) = both.worst_margins(list(order))
    assert low_corner == "hot" and high_corner == "cold"
    assert low == pytest.approx(both.margins("hot")[0])
    assert high == pytest.approx(both.margins("cold")[1])


@pytest.mark.parametrize("frequencies, worst", [
    ([50.0, 40.0, 38.0], 10 / 90), ([50.0, 48.0, 38.0], 10 / 86)])
def test_worst_nearest_error_in_both_orders(frequencies, worst):
    assert design.worst_nearest_error(frequencies) == pytest.approx(worst)


def test_best_counts_keep_the_largest_step_least():
    counts = design.best_counts(42, 65)
    assert counts == (42, 45, 48, 51, 54, 57, 61, 65)
    assert design.widest_counts(42) == counts


@pytest.mark.parametrize("change, match", [
    ({"switch": None}, "switch"), ({"mim": "abc"}, "mim"), ({"unit": -59.0}, "unit"),
    ({"w10_l10": 100.0}, "longer unit"), ({"wiring": "1 ohm"}, "wiring")])
def test_bad_corner_raises(change, match):
    row = dict(design.DEVICE_CORNERS["tt"])
    row.update(change)
    if change.get("switch", 0) is None:
        del row["switch"]
    with pytest.raises(design.FilterError, match=match):
        design.corners({"tt": row})


@pytest.mark.parametrize("counts, widths, match", [
    ((42, 42, 48), (15.0, 14.0, 13.0), "does not grow"),
    ((42, 45.5, 48), (15.0, 14.0, 13.0), "whole unit count"),
    ((42, 45, 48), (15.0, 14.0), "pair up"),
    ((42, 45, 48), (15.0, "wide", 13.0), "switch_widths")])
def test_bad_ladder_raises(counts, widths, match):
    with pytest.raises(design.FilterError, match=match):
        design.Ladder(counts, widths, design.corners())


def test_unknown_corner_and_bad_inputs_raise(ladder):
    with pytest.raises(design.FilterError, match="unknown corner"):
        ladder.resistances("nokit")
    with pytest.raises(design.FilterError, match="r"):
        design.natural_frequency(0, C1, C2)
    with pytest.raises(design.FilterError, match="c2"):
        design.quality(C1, "1p")
    with pytest.raises(design.FilterError, match="no device corners"):
        design.corners({})


# Model against the section's schematic
POINT = "tests/cases/section_point/section_point.toml"


def write_netlists():
    from wintab.blocks import biquad
    from simulation import ROOT
    folder = ROOT / "build" / "section_point"
    folder.mkdir(parents=True, exist_ok=True)
    section = biquad.Biquad()
    for cell in [section, *section.cells()]:
        (folder / f"{cell.name}.spice").write_text(cell.spice())
    return section


def test_generator_takes_the_centred_leads():
    from wintab.blocks import biquad
    section = biquad.Biquad()
    ladder = design.drawn_ladder()
    centred = design.centred_by_slope(ladder)
    lengths = design.plate_sized(ladder, centred)
    print(f"centred leads {centred[0]:.3f} and {centred[1]:.3f} um on the schematic, "
          f"drawn {lengths[0]:.3f} and {lengths[1]:.3f} um with the plate capacitance")
    assert section.lead1_length * 1e6 == pytest.approx(lengths[0], abs=0.03)
    assert section.lead2_length * 1e6 == pytest.approx(lengths[1], abs=0.05)
    assert design.LEAD_LENGTHS == (round(section.lead1_length * 1e6, 3), round(section.lead2_length * 1e6, 3))


def slope_tables(ladder):
    """Two tables 0.02 apart in Q around a centre of 1.30, at leads whose time constants differ."""
    long_leads, short_leads = (2.0, 3.6), (1.6, 2.9)
    return ((long_leads, {"tt": (1.26, 1.30)}), (short_leads, {"tt": (1.30, 1.34)}))


def test_slope_centring_by_hand(ladder):
    print("tables needing +0.02 and -0.02 put the lead half way in time constant")
    first, second = slope_tables(ladder)
    lengths = design.centred_by_slope(ladder, first, second)
    middle = (design.lead_time_constant(ladder, first[0]) + design.lead_time_constant(ladder, second[0])) / 2
    assert design.lead_time_constant(ladder, lengths) == pytest.approx(middle, rel=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_slope_centring_in_both_orders(ladder, swap):
    first, second = slope_tables(ladder)
    lengths = design.centred_by_slope(ladder, *((second, first) if swap else (first, second)))
    assert lengths == pytest.approx(design.centred_by_slope(ladder, first, second))


@pytest.mark.parametrize("change, match", [
    ("same", "no slope"), ("rising", "rises with the lead"), ("empty", "no measured")])
def test_bad_slope_tables_raise(ladder, change, match):
    first, second = slope_tables(ladder)
    if change == "same":
        second = (second[0], first[1])
    elif change == "rising":
        second = (second[0], {"tt": (1.22, 1.26)})
    else:
        second = (second[0], {})
    with pytest.raises(design.FilterError, match=match):
        design.centred_by_slope(ladder, first, second)


def test_plate_sizing_by_hand(ladder):
    print("a 1.9 um lead on C1 with 140 fF of bottom plate: 279.8 Ohm times 2.056/2.196 pF at tt")
    device = ladder._corner("tt")
    lengths = design.plate_sized(ladder, (1.9, 3.41), (140e-15, 99e-15))
    assert device.unit_resistance(design.LEAD_WIDTH, 1.9) == pytest.approx(279.8, abs=0.2)
    assert device.unit_resistance(design.LEAD_WIDTH, lengths[0]) == pytest.approx(261.9, abs=0.2)
    assert lengths[0] < 1.9 and lengths[1] < 3.41


def test_plate_sizing_keeps_the_time_constant(ladder):
    print("no plate keeps the lead, a plate of a third of C takes a quarter off its resistance")
    device = ladder._corner("tt")
    assert design.plate_sized(ladder, (1.9, 3.41), (0.0, 0.0)) == pytest.approx((1.9, 3.41))
    c1 = design.C1_UNITS * device.mim
    c2 = design.C2_UNITS * device.mim
    long_lead = (20.0, 30.0)
    sized = design.plate_sized(ladder, long_lead, (c1 / 3, c2 / 3))
    for before, after in zip(long_lead, sized):
        assert device.unit_resistance(design.LEAD_WIDTH, after) == pytest.approx(
            device.unit_resistance(design.LEAD_WIDTH, before) * 0.75, rel=1e-9)


@pytest.mark.parametrize("plates, match", [
    ((-1e-15, 99e-15), "not between"), ((140e-15, "99f"), "not between"), ((140e-15,), "two plate"),
    ((140e-15, 1.3e-12), "not between"), ((140e-15, 1.2149e-12), "not between"),
    ((140e-15, True), "not between")])
def test_bad_plate_capacitance_raises(ladder, plates, match):
    with pytest.raises(design.FilterError, match=match):
        design.plate_sized(ladder, (1.9, 3.41), plates)


def test_no_lead_short_enough_raises(ladder):
    with pytest.raises(design.FilterError, match="short enough"):
        design.plate_sized(ladder, (0.1, 0.1), (2.0e-12, 1.2e-12))


def test_measured_leads_are_the_generator_leads():
    print("the pole Q table was measured with the leads that the generator draws")
    assert design.SCHEMATIC_LEADS == design.LEAD_LENGTHS


@pytest.mark.parametrize("name", ["SCHEMATIC", "EARLIER", "OPAMP"])
def test_tables_were_measured_on_the_present_cells(name):
    leads, digest = getattr(design, f"{name}_LEADS"), getattr(design, f"{name}_DIGEST")
    print(f"{name} table: leads {leads} um, digest {digest}")
    assert design.table_digest(leads) == digest, (
        f"{name} table was measured on other cells or leads; measure it again and give "
        f"python -m wintab.design.filter --digest {leads[0]} {leads[1]}")


def test_digest_sees_another_op_amp():
    import dataclasses
    from wintab.blocks import biquad, opamp
    print("an OA1 with 10 Ohm more of nulling resistance, 0.04 um more of rppd, changes the digest")
    cells = biquad.Biquad().cells()
    changed = [dataclasses.replace(cell, nulling=cell.nulling + 10.0) if cell.name == "opamp_oa1" else cell
               for cell in cells]
    assert design.table_digest(design.LEAD_LENGTHS, cells) == design.table_digest(design.LEAD_LENGTHS)
    assert design.table_digest(design.LEAD_LENGTHS, changed) != design.table_digest(design.LEAD_LENGTHS)


def test_digest_sees_other_leads():
    first, second = design.LEAD_LENGTHS
    assert design.table_digest((first + 0.01, second)) != design.table_digest((first, second))
    assert design.table_digest((first, second + 0.01)) != design.table_digest((first, second))


@pytest.mark.parametrize("leads", [(1.7,), (1.7, 3.03, 1.0), (-1.7, 3.03), ("1.7", 3.03), (1.7, float("nan"))])
def test_bad_digest_leads_raise(leads):
    with pytest.raises(design.FilterError):
        design.table_digest(leads)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_q_extremes_in_both_orders(order):
    table = {"low": (1.20, 1.30), "high": (1.25, 1.40)}
    measured = {name: table[name] for name in order}
    (least, least_corner), (greatest, greatest_corner) = design.q_extremes(measured)
    assert (least, least_corner) == (1.20, "low")
    assert (greatest, greatest_corner) == (1.40, "high")


@pytest.mark.parametrize("measured, match", [
    ({}, "no measured"), ({"tt": (None, 1.3)}, "pole Q"), ({"tt": (1.3,)}, "least and the greatest"),
    ({"tt": (1.35, 1.30)}, "above the greatest"), ({"tt": ("1.2", 1.3)}, "pole Q")])
def test_bad_pole_q_tables_raise(measured, match):
    with pytest.raises(design.FilterError, match=match):
        design.q_extremes(measured)


@pytest.mark.parametrize("measured, longer", [
    ({"near_low": (1.18, 1.30)}, False), ({"near_high": (1.30, 1.42)}, True)])
def test_centring_moves_the_lead_the_right_way(measured, longer):
    ladder = design.drawn_ladder()
    lengths, (low, high) = design.centred_leads(ladder, measured, leads=(2.0, 3.6))
    print(f"{measured}: leads {lengths[0]:.3f} and {lengths[1]:.3f} um, margins {low:.4f} and {high:.4f}")
    assert low == pytest.approx(0.07, abs=1e-9) and high == pytest.approx(0.07, abs=1e-9)
    assert (lengths[0] > 2.0) == longer and (lengths[1] > 3.6) == longer
    assert lengths[1] / lengths[0] == pytest.approx(design.lead_lengths_for(ladder, 1e-9)[1]
                                                    / design.lead_lengths_for(ladder, 1e-9)[0], rel=0.05)


def test_centred_leads_keep_the_tt_shift():
    print("the model's Q at tt moves by the shift that balances the margins")
    ladder = design.drawn_ladder()
    measured = {"tt": (1.20, 1.30)}
    lengths, _ = design.centred_leads(ladder, measured, leads=(2.0, 3.6))
    before = design.pole_q_at(ladder, design.lead_time_constant(ladder, (2.0, 3.6)))
    after = design.pole_q_at(ladder, design.lead_time_constant(ladder, lengths))
    assert after - before == pytest.approx(0.05, abs=2e-3)


def test_model_pole_q_against_the_tt_schematic():
    print("model pole Q and f-3dB at tt against the schematic table that LOADING and SUMMING were fitted to")
    ladder = design.drawn_ladder()
    least, greatest = design.SCHEMATIC_POLE_Q["tt"]
    values = [ladder.section("tt", code, wiring=False).pole_figures()[1] for code in range(8)]
    print("model pole Q by code:", [round(value, 4) for value in values])
    assert min(values) == pytest.approx(least, abs=0.01)
    assert max(values) == pytest.approx(greatest, abs=0.01)


@pytest.mark.slow
@pytest.mark.parametrize("corner, at, model_corner, code", [
    ("slow", (), "slow", 0), ("fast", ("vdd=1.08",), "fast_1v08", 7)])
def test_model_against_the_schematic(tmp_path, corner, at, model_corner, code):
    from simulation import simulate
    write_netlists()
    values = simulate(POINT, ["point"], tmp_path, corner=corner, at=at)
    measured = complex(values[f"code{code}_re"], values[f"code{code}_im"])
    model = design.drawn_ladder().section(model_corner, code, wiring=False).response(30e6)
    ratio = measured / model
    print(f"{corner} {' '.join(at)} code {code} at 30 MHz: schematic {measured:.4f}, model {model:.4f}, "
          f"ratio {abs(ratio):.4f} at {math.degrees(cmath.phase(ratio)):+.2f} deg")
    assert abs(ratio) == pytest.approx(1.0, abs=0.05)
    assert abs(math.degrees(cmath.phase(ratio))) < 5.0


def test_section_model_keeps_two_percent_at_both_ends():
    ladder = design.drawn_ladder()
    (low, low_corner), (high, high_corner) = ladder.check(LOW_SUPPLY)
    print(f"code 0 keeps {low * 100:.2f}% beyond {low_corner}, code 7 keeps {high * 100:.2f}% beyond {high_corner}")
    assert low >= design.MARGIN_MIN and high >= design.MARGIN_MIN


@pytest.mark.parametrize("order", [("hot", "cold"), ("cold", "hot")])
def test_section_model_picks_the_worst_corner_in_either_order(order):
    ladder = design.drawn_ladder()
    table = {name: dict(design.DEVICE_CORNERS["tt"]) for name in order}
    table["hot"]["unit"] *= 1.1
    table["cold"]["unit"] *= 0.9
    amplifiers = {name: ladder.amplifiers["tt"] for name in order}
    both = design.Ladder(ladder.counts, ladder.switch_widths, design.corners(table), factor=1.0,
                         amplifiers=amplifiers)
    (low, low_corner), (high, high_corner) = both.worst_margins(list(order))
    assert low_corner == "hot" and high_corner == "cold"


def test_section_model_without_op_amps_at_a_corner_raises():
    ladder = design.drawn_ladder()
    with pytest.raises(design.FilterError, match="no op-amp figures"):
        ladder.section("nokit_corner", 0)


@pytest.mark.parametrize("table", [{"tt": ((44.0, 600e6),)}, {"tt": ((44.0, "fast"), (44.0, 600e6))}, {}])
def test_bad_op_amp_tables_raise(table):
    with pytest.raises(design.FilterError):
        design.amplifiers(table)


def test_ideal_section_model_is_the_formula():
    print("infinite op-amps, no lead and no summing capacitance give the textbook biquad")
    section = design.Section(3200, C1, C2)
    frequency, quality = section.figures()
    assert quality == pytest.approx(design.quality(C1, C2), rel=1e-3)
    _, pole_quality, reading = section.pole_figures()
    assert pole_quality == pytest.approx(design.quality(C1, C2), rel=1e-3)
    assert reading == pytest.approx(quality, rel=5e-3)
    assert frequency == pytest.approx(design.natural_frequency(3200, C1, C2) * design.f3db_ratio(quality), rel=1e-3)
    assert section.response(1e3) == pytest.approx(design.response(1e3, 3200, C1, C2), rel=1e-6)
