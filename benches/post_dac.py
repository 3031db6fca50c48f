"""DAC level error and unit capacitances of the dac bench."""
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "analysis"))
import measure  # noqa: E402
import model_params  # noqa: E402

LEVELS = 65
LSB_PER_LEVEL = 512
SIDES = (("p", "tp", "bp"), ("n", "tn", "bn"))
UNITS = model_params.DAC_UNITS
ELEMENTS = [net for net in UNITS if net.startswith("u")]
GROUPS = ["0", "1", "2"]


def read_levels(path):
    """tp - tn of each level, in level order, from the bench's table"""
    table = measure.read_table(path, ["level", "vdiff"])
    levels, values = table["level"], table["vdiff"]
    if len(levels) != LEVELS:
        raise measure.MeasureError(f"{path} holds {len(levels)} levels, {LEVELS} expected")
    if [round(level) for level in levels] != list(range(LEVELS)):
        raise measure.MeasureError(f"{path} does not hold levels 0 to {LEVELS - 1} in order")
    if not all(math.isfinite(value) for value in values):
        raise measure.MeasureError(f"{path} holds a value that is not a number")
    return values


def fit_line(values):
    """least-squares (step, offset) of values against their index"""
    count = len(values)
    mean_x = (count - 1) / 2
    mean_y = sum(values) / count
    spread = sum((x - mean_x) ** 2 for x in range(count))
    step = sum((x - mean_x) * (y - mean_y) for x, y in enumerate(values)) / spread
    return step, mean_y - step * mean_x


def level_errors(values):
    """error of each level from the fitted line, in LSB of the 15-bit code"""
    step, offset = fit_line(values)
    if not step > 0:
        raise measure.MeasureError(f"the levels do not rise (fitted step {step:.6g} V)")
    return step, offset, [(value - offset - step * level) / step * LSB_PER_LEVEL
                          for level, value in enumerate(values)]


def worst_level(errors):
    """(level, error) of the largest error in magnitude"""
    level = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return level, errors[level]


def dac_elements(text):
    """MIM instances and wiring capacitors of the dac subcircuit, flattened under xdac"""
    try:
        subckts = model_params.read_subckts(text)
        if "dac" not in subckts:
            raise measure.MeasureError("the netlist has no dac subcircuit")
        ports = subckts["dac"][0]
        return list(model_params.flatten(subckts, "dac", "xdac", ports))
    except (model_params.ParameterError, ValueError) as error:
        raise measure.MeasureError(f"unreadable netlist: {error}") from error


def check_units(elements):
    """the number of units from each side's top plate to each bottom net, against the schematic's"""
    for side, top, prefix in SIDES:
        for net, count in UNITS.items():
            bottom = f"xdac.{prefix}{net}"
            found = sum(1 for item in elements if item[0] == "mim" and item[2:4] == (top, bottom))
            if found != count:
                raise measure.MeasureError(f"{top} to {prefix}{net} has {found} units, {count} expected")


def unit_capacitances(elements, unit):
    """mean capacitance a unit between each side's top plate and each bottom net, MIM and wiring"""
    check_units(elements)
    units = {}
    for side, top, prefix in SIDES:
        for net, count in UNITS.items():
            bottom = f"xdac.{prefix}{net}"
            wiring = sum(item[4] for item in elements if item[0] == "c" and {item[2], item[3]} == {top, bottom})
            units[(side, net)] = unit + wiring / count
    return units


def segment_gain_error(units):
    """largest relative difference in % between the unit capacitances of the upper elements and
    binary groups of one side, the worse side"""
    worst = 0.0
    for side, _, _ in SIDES:
        values = [units[(side, net)] for net in ELEMENTS + GROUPS]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise measure.MeasureError(f"unit capacitances of side {side} are not all positive")
        worst = max(worst, (max(values) - min(values)) / (sum(values) / len(values)) * 100)
    return worst


def read_unit(path):
    """the MIM unit's capacitance that the bench printed"""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"no unit capacitance {path}: {error}") from error
    if len(lines) != 1 or len(lines[0]) != 3 or lines[0][:2] != ["unit_mim", "="]:
        raise measure.MeasureError(f"{path} does not hold one line unit_mim = value")
    try:
        value = float(lines[0][2])
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if not (math.isfinite(value) and value > 0):
        raise measure.MeasureError(f"{path} holds a unit capacitance of {value}")
    return value


def print_units(units):
    for side, _, _ in SIDES:
        for net in ELEMENTS:
            print(f"{side}_{net}_unit_ff = {units[(side, net)] * 1e15:.4f}")
        upper = sum(units[(side, net)] for net in ELEMENTS) / len(ELEMENTS)
        print(f"{side}_upper_unit_ff = {upper * 1e15:.4f}")
        for net in GROUPS:
            print(f"{side}_group{net}_unit_ff = {units[(side, net)] * 1e15:.4f}")
        print(f"{side}_extra_unit_ff = {units[(side, '6')] * 1e15:.4f}")
    print(f"segment_gain_error_pct = {segment_gain_error(units):.5f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")

    # Fit the levels
    values = read_levels(os.path.join(folder, "levels.txt"))
    step, offset, errors = level_errors(values)
    level, error = worst_level(errors)
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"worst_level = {level}")
    print(f"level_error_lsb = {abs(error):.3f}")
    measure.print_runtime(os.path.join(folder, "rusage.txt"))

    # Add each net's wiring to the unit capacitor
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise measure.MeasureError("SIGNOFF_NETLIST must name the run's netlist")
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise measure.MeasureError(f"no netlist {netlist}: {error}") from error
    elements = dac_elements(text)
    print_units(unit_capacitances(elements, read_unit(os.path.join(folder, "unit_mim.txt"))))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_dac: {error}")
