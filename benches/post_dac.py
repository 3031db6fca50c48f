"""DAC level error of the dac bench."""
import math
import os
import sys

import measure

LEVELS = 65
LSB_PER_LEVEL = 512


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


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_dac: {error}")
