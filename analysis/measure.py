"""Code measurements for the converter benches."""
import math
import re

FULL_SCALE = 1.2
CODES = 32768
COARSE_LSB = 2 * FULL_SCALE / 64
SAR_BITS = 6
DOUT_BITS = 15


class MeasureError(Exception):
    """A bench output that can't be read or doesn't hold what the measurement needs."""


def ideal_code(vin):
    """Nearest 15-bit code of a differential input, saturated at the rails."""
    if not math.isfinite(vin):
        raise MeasureError(f"input is not a number: {vin}")
    code = math.floor((vin + FULL_SCALE) / (2 * FULL_SCALE) * CODES + 0.5)
    return min(max(code, 0), CODES - 1)


def ideal_sar_code(vin):
    """SAR code with the extra unit at vcm: floor(x - 1/2), x in coarse LSBs from -1.2 V."""
    if not math.isfinite(vin):
        raise MeasureError(f"input is not a number: {vin}")
    x = (vin + FULL_SCALE) / COARSE_LSB
    return min(max(math.floor(x - 0.5), 0), 2**SAR_BITS - 1)


def worst_error(codes, ideals):
    """Largest |code - ideal| over paired lists."""
    if not codes or len(codes) != len(ideals):
        raise MeasureError(f"{len(codes)} codes against {len(ideals)} ideal codes")
    return max(abs(code - ideal) for code, ideal in zip(codes, ideals))


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"no table {path}: {error}") from error
    if len(lines) < 2:
        raise MeasureError(f"table {path} has no data")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"table {path} lacks {', '.join(missing)}")
    table = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, {len(header)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
        for name, value in zip(header, values):
            table[name].append(value)
    return table


def value_at(table, name, time):
    """Sample of a column nearest to a time."""
    times = table["time"]
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"time {time:.6g} s is outside the table ({times[0]:.6g} to {times[-1]:.6g} s)")
    index = min(range(len(times)), key=lambda i: abs(times[i] - time))
    return table[name][index]


def rising_edges(table, name, threshold):
    """Times at which a column first rises through a threshold."""
    times, values = table["time"], table[name]
    return [times[i] for i in range(1, len(values)) if values[i - 1] < threshold <= values[i]]


def logic_level(value, vdd):
    """Digital level of a bridged output, refusing a value near mid-rail."""
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise MeasureError(f"logic level {value:.3f} V is neither low nor high at vdd = {vdd} V")


def read_dout(table, time, vdd):
    """15-bit output word at a time, from columns d0 to d14."""
    return sum(logic_level(value_at(table, f"d{bit}", time), vdd) << bit for bit in range(DOUT_BITS))


def read_sar_code(table, start, period, vdd):
    """SAR code from test_out, three quarters into cycles 1 to 6 after a conversion start."""
    code = 0
    for cycle in range(1, SAR_BITS + 1):
        bit = logic_level(value_at(table, "test_out", start + (cycle + 0.75) * period), vdd)
        code |= bit << (SAR_BITS - cycle)
    return code


def read_rusage(path):
    """Cumulative (timepoints, CPU seconds) after each segment of a segmented transient."""
    points, seconds = [], []
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"no run-time record {path}: {error}") from error
    for line in text.splitlines():
        match = re.match(r"\s*Transient (timepoints|analysis time)\s*=\s*(\S+)", line)
        if match and match.group(1) == "timepoints":
            points.append(int(match.group(2)))
        elif match:
            seconds.append(float(match.group(2)))
    if not points or len(points) != len(seconds):
        raise MeasureError(f"run-time record {path} is incomplete")
    return list(zip(points, seconds))


def per_segment(cumulative):
    """Differences of cumulative (timepoints, seconds) pairs, one a segment."""
    result, previous = [], (0, 0.0)
    for points, seconds in cumulative:
        result.append((points - previous[0], seconds - previous[1]))
        previous = (points, seconds)
    return result


def print_conversions(results, code_name="code", ideal_name="ideal", first=1):
    """Print the input, code and ideal code of each (vin, code, ideal) result."""
    for number, (vin, code, ideal) in enumerate(results, start=first):
        print(f"vin_{number} = {vin:.6f}")
        print(f"{code_name}_{number} = {code}")
        print(f"{ideal_name}_{number} = {ideal}")


def print_runtime(path, first=1):
    """Print the timepoints and CPU seconds of each segment of a run."""
    for number, (points, seconds) in enumerate(per_segment(read_rusage(path)), start=first):
        print(f"timepoints_{number} = {points}")
        print(f"cpu_s_{number} = {seconds:.1f}")


def worst_result_error(results):
    """Largest |code - ideal| over (vin, code, ideal) results."""
    return worst_error([result[1] for result in results], [result[2] for result in results])


# Least number of chopper changes in one conversion: the + - - + sequence changes state every
# second fine cycle, 45 times in 90 cycles.
CHOP_CHANGES = 40


def crossings(table, name, threshold):
    """(time, rising) of every crossing of a column through a threshold, interpolated."""
    times, values = table["time"], table[name]
    result = []
    for i in range(1, len(values)):
        low, high = values[i - 1], values[i]
        if (low < threshold) == (high < threshold):
            continue
        fraction = (threshold - low) / (high - low)
        result.append((times[i - 1] + fraction * (times[i] - times[i - 1]), high > low))
    return result


def chop_timing(table, vdd, switch="x", chop="ch", least=CHOP_CHANGES):
    """Chopper changes and their worst margins against phase 2, in seconds.

    Returns (changes, after, before): after is the least time from the switch opening at the
    end of phase 2 to a change of the chopper, negative where the chopper changed with the
    switch closed; before is the least time from a change to the switch closing again.
    """
    edges = crossings(table, switch, 0.5 * vdd)
    changes = [time for time, _ in crossings(table, chop, 0.5 * vdd)]
    if len(changes) < least:
        raise MeasureError(f"the chopper changed {len(changes)} times, at least {least} expected")
    after, before = [], []
    for change in changes:
        earlier = [(time, rising) for time, rising in edges if time < change]
        later = [time for time, rising in edges if time > change and rising]
        # The latch settles once at power-up, before any phase 2 can race it.
        if not earlier:
            continue
        time, rising = earlier[-1]
        after.append(-(change - time) if rising else change - time)
        if later:
            before.append(later[0] - change)
    if not after or not before:
        raise MeasureError("no chopper change lies between two phase 2 intervals")
    return len(changes), min(after), min(before)


LEG_MOVES = 40


def leg_timing(table, vdd, phase, legs, least=LEG_MOVES):
    """Moves of the legs' selected bits and the least time from a move to the start of phase 2.

    A move inside phase 2 counts as the negative time since phase 2 began. Moves before the
    first phase 2 belong to power-up and are left out.
    """
    edges = crossings(table, phase, 0.5 * vdd)
    rises = [time for time, rising in edges if rising]
    if not rises:
        raise MeasureError(f"{phase} never rises")
    moves = sorted(time for leg in legs for time, _ in crossings(table, leg, 0.5 * vdd) if time > rises[0])
    if len(moves) < least:
        raise MeasureError(f"the legs moved {len(moves)} times, at least {least} expected")
    margins = []
    for move in moves:
        earlier = [(time, rising) for time, rising in edges if time <= move]
        later = [time for time in rises if time > move]
        if earlier and earlier[-1][1]:
            margins.append(-(move - earlier[-1][0]))
        elif later:
            margins.append(later[0] - move)
    if not margins:
        raise MeasureError("no leg moved ahead of a phase 2")
    return len(moves), min(margins)
