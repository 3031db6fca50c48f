"""SAR code readout of the sar bench."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "analysis"))
import measure  # noqa: E402

PERIOD = 1 / 12.8e3
COLUMNS = ["time", "vinp_src", "vinn_src", "vdd", "samp", "test_out"]


def read_sar_conversions(folder):
    """SAR code and ideal SAR code of every conversion start."""
    table = measure.read_table(os.path.join(folder, "sar.txt"), COLUMNS)
    vdd = table["vdd"][-1]
    results = []
    for start in measure.rising_edges(table, "samp", 0.5 * vdd):
        vin = measure.value_at(table, "vinp_src", start + 3 * PERIOD) - measure.value_at(table, "vinn_src", start + 3 * PERIOD)
        code = measure.read_sar_code(table, start, PERIOD, vdd)
        results.append((vin, code, measure.ideal_sar_code(vin)))
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    expected = int(sys.argv[1]) if len(sys.argv) > 1 else 6

    # read every SAR pass
    results = read_sar_conversions(folder)
    if len(results) != expected:
        raise measure.MeasureError(f"{len(results)} SAR passes found, {expected} expected")
    measure.print_conversions(results, "sar_code", "sar_ideal")
    measure.print_runtime(os.path.join(folder, "rusage.txt"))
    print(f"code_error = {measure.worst_result_error(results)}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_sar: {error}")
