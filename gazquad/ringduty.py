# ----------------------------------------------------------------------------
# ringduty.py     spacing bench's ring duties against an osc run
# ----------------------------------------------------------------------------
"""Hold the spacing bench's table of ring duties against the osc bench's own.

    python3 -m gazquad.ringduty build/signoff/gazquad

reads every osc run folder of a sign-off or sim run (spec/osc/*/), takes the
corner and temperature from its header and duty_pct from its log, and fails
when a table entry is missing or stands more than TOLERANCE_PCT away.
"""
import argparse
import importlib.util
import re
import sys
from pathlib import Path

from gazquad import spice

TOLERANCE_PCT = 0.1

CORNER_LINE = re.compile(r"^\*\s*(tt|ss|ff|sf|fs)\b")
TEMP_LINE = re.compile(r"^\.temp\s+(-?[0-9.]+)\s*$", re.MULTILINE)
DUTY_LINE = re.compile(r"^duty_pct\s*=\s*(\S+)\s*$")


class DutyError(ValueError):
    pass


def bench_table():
    """RING_DUTY_PCT of benches/spacing.py."""
    path = spice.ROOT / "benches" / "spacing.py"
    specification = importlib.util.spec_from_file_location("spacing_bench", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module.RING_DUTY_PCT


def run_duty(folder):
    """(corner, temp) and duty_pct of one osc run folder."""
    folder = Path(folder)
    try:
        header = (folder / "header.spice").read_text()
        log = (folder / "command.log").read_text()
    except OSError as error:
        raise DutyError(f"{folder}: no header or log ({error})") from None
    corner = CORNER_LINE.match(header)
    temps = TEMP_LINE.findall(header)
    if not corner or len(temps) != 1:
        raise DutyError(f"{folder}: header names no corner or no single temperature")
    values = [line for line in log.splitlines() if line.startswith("duty_pct")]
    if len(values) != 1:
        raise DutyError(f"{folder}: duty_pct printed {len(values)} times")
    found = DUTY_LINE.match(values[0].strip())
    try:
        duty = float(found.group(1)) if found else float("nan")
    except ValueError:
        duty = float("nan")
    if not 30 < duty < 70:
        raise DutyError(f"{folder}: unreadable duty {values[0].strip()!r}")
    return (corner.group(1), round(float(temps[0]))), duty


def compare(table, measured, tolerance=TOLERANCE_PCT):
    """Lines for every table entry; raises DutyError when one is missing or off."""
    lines, errors = [], []
    for key, recorded in sorted(table.items()):
        if key not in measured:
            errors.append(f"{key[0]} {key[1]} C: no osc run")
            continue
        difference = measured[key] - recorded
        lines.append(f"{key[0]} {key[1]:>4} C: table {recorded:.2f} %, osc {measured[key]:.2f} %, "
                     f"{difference:+.2f}")
        if abs(difference) > tolerance:
            errors.append(f"{key[0]} {key[1]} C: table {recorded:.2f} % against osc "
                          f"{measured[key]:.2f} %")
    if errors:
        raise DutyError("; ".join(errors))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spacing bench ring duties against an osc run.")
    parser.add_argument("records", help="a sign-off or sim output folder holding spec/osc/")
    arguments = parser.parse_args(argv)
    folders = sorted(path.parent for path in Path(arguments.records).glob("spec/osc/*/command.log"))
    try:
        if not folders:
            raise DutyError(f"{arguments.records}: no osc run folder")
        measured = {}
        for folder in folders:
            key, duty = run_duty(folder)
            if key in measured and abs(measured[key] - duty) > 1e-9:
                raise DutyError(f"{key[0]} {key[1]} C: two osc runs disagree")
            measured[key] = duty
        lines = compare(bench_table(), measured)
    except DutyError as error:
        print(f"ring duty: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
