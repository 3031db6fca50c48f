"""Code readout of the convert and edge benches."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "analysis"))
import measure  # noqa: E402

PERIOD = 1 / 12.8e3
CONVERSION = 98 * PERIOD
COLUMNS = ["time", "vinp_src", "vinn_src", "vdd", "valid"] + [f"d{bit}" for bit in range(15)]


def read_conversions(folder):
    """Output code and ideal code of every conversion that ended with valid."""
    table = measure.read_table(os.path.join(folder, "codes.txt"), COLUMNS)
    vdd = table["vdd"][-1]
    results = []
    for edge in measure.rising_edges(table, "valid", 0.5 * vdd):
        middle = edge - CONVERSION / 2
        vin = measure.value_at(table, "vinp_src", middle) - measure.value_at(table, "vinn_src", middle)
        code = measure.read_dout(table, edge + PERIOD / 2, vdd)
        results.append((vin, code, measure.ideal_code(vin)))
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    expected = int(sys.argv[1]) if len(sys.argv) > 1 else 1
    figure = sys.argv[2] if len(sys.argv) > 2 else "dc_error_lsb"

    # read every conversion
    results = read_conversions(folder)
    if len(results) != expected:
        raise measure.MeasureError(f"{len(results)} conversions ended with valid, {expected} expected")
    measure.print_conversions(results)
    measure.print_runtime(os.path.join(folder, "rusage.txt"))
    print(f"{figure} = {measure.worst_result_error(results)}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"post_convert: {error}")
