"""Log of the controller bench."""
import re

CASES = [
    "helpers", "reset_release", "vin_zero", "sar_codes", "dc_accuracy", "over_range",
    "steady_valid", "sar_offset", "reset_mid_conversion", "test_mode_toggle", "chop", "shuffle",
]

CASE_LINE = re.compile(r"CASE (\w+) (PASS|FAIL) \((\d+) checks, (\d+) failed\)")
SUMMARY_LINE = re.compile(r"SUMMARY cases=(\d+) failed=(\d+) checks=(\d+) unknown_outputs=(\d+|na)")
ELEMENTS_LINE = re.compile(r"ELEMENTS checks=(\d+) failed=(\d+)")


def parse_log(text, cases=CASES):
    """Return {case: passed} and the summary, or raise ValueError for a partial or garbled log.

    The summary also holds the failed checks of every case together, as failures, and by
    case, as case_failures, and the checks of the upper element vectors, which every case
    makes, as element_checks and element_failures.
    """
    results = {}
    case_failures = {}
    checks = 0
    failures = 0
    summary = None
    elements = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("TIMEOUT"):
            raise ValueError(f"the bench timed out: {line!r}")
        if line.startswith("CASE ") and not line.endswith(" START"):
            match = CASE_LINE.fullmatch(line)
            if not match:
                raise ValueError(f"garbled case line: {line!r}")
            name, verdict, case_checks, failed = match[1], match[2], int(match[3]), int(match[4])
            if name in results:
                raise ValueError(f"case {name} reported twice")
            if case_checks == 0:
                raise ValueError(f"case {name} made no checks")
            if (verdict == "PASS") != (failed == 0) or failed > case_checks:
                raise ValueError(f"case {name} says {verdict} with {failed} of {case_checks} checks failed")
            results[name] = verdict == "PASS"
            case_failures[name] = failed
            checks += case_checks
            failures += failed
        elif line.startswith("ELEMENTS"):
            match = ELEMENTS_LINE.fullmatch(line)
            if not match or elements is not None:
                raise ValueError(f"garbled or repeated element count: {line!r}")
            elements = int(match[1]), int(match[2])
        elif line.startswith("SUMMARY"):
            match = SUMMARY_LINE.fullmatch(line)
            if not match or summary is not None:
                raise ValueError(f"garbled or repeated summary: {line!r}")
            summary = {
                "cases": int(match[1]),
                "failed": int(match[2]),
                "checks": int(match[3]),
                "unknown_outputs": None if match[4] == "na" else int(match[4]),
            }

    if summary is None:
        raise ValueError("no summary line, the simulation did not finish")
    if elements is None:
        raise ValueError("no element count, the bench did not report its element checks")
    if sorted(results) != sorted(cases):
        raise ValueError(f"cases reported {sorted(results)}, expected {sorted(cases)}")
    if (summary["cases"] != len(results) or summary["failed"] != sum(not ok for ok in results.values())
            or summary["checks"] != checks):
        raise ValueError("summary disagrees with the case lines")
    if elements[0] == 0 or elements[0] > checks or elements[1] > elements[0] or elements[1] > failures:
        raise ValueError(f"element count {elements} disagrees with the case lines")
    summary["failures"] = failures
    summary["element_checks"], summary["element_failures"] = elements
    summary["case_failures"] = case_failures
    return results, summary
