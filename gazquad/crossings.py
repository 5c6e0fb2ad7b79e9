# ----------------------------------------------------------------------------
# crossings.py    block and oscillator benches at the corner crossings
# ----------------------------------------------------------------------------
import argparse
import datetime
import hashlib
import json
import math
import os
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from gazquad import osc, spice

PAGE = spice.ROOT / "doc" / "crossings.md"
WORKROOT = Path("build") / "crossings"
RECORDS = "records.json"
CONFIGURATION = spice.ROOT / "signoff" / "gazquad.toml"

# The detector and the oscillator run last because their circuits change most often.
BLOCKS = ["bias", "pfd", "charge_pump", "pump_lock", "loop_filter", "duty_trim",
          "quad_divider", "output_buffer", "feedback_divider", "comparator",
          "spacing_detector"]
BENCHES = BLOCKS + ["osc"]

OSC_FIGURES = (["fmin_mhz", "fmax_mhz", "overlap_mhz"]
               + [f"kvco_band{band}_mhz_per_v" for band in range(osc.BANDS)]
               + ["supply_pct", "power_mw", "vi_bandwidth_mhz", "drift_pct"])

TIMEOUT_S = {"osc": 3600}
BLOCK_TIMEOUT_S = 2400
REASON_WIDTH = 70


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
class Crossing:
    """A process corner with its temperature, supply or passives moved."""

    def __init__(self, key, title, corner, temp=None, vdd=None, rescap=None):
        self.key = key
        self.title = title
        self.corner = spice.Corner(corner, temp, vdd, rescap)
        self.options = ["--corner", corner]
        if temp is not None:
            self.options += ["--temp", f"{temp:g}"]
        if vdd is not None:
            self.options += ["--vdd", f"{vdd:g}"]
        if rescap is not None:
            self.options += ["--rescap", rescap]

    @property
    def description(self):
        corner = self.corner
        return (f"{corner.process} devices, {corner.temp:g} C, {corner.vdd:g} V, "
                f"res/cap {corner.rescap}")


CROSSINGS = [
    Crossing("ss-cold", "ss, -40 C", "ss", temp=-40.0),
    Crossing("ff-hot", "ff, 125 C, 1.71 V", "ff", temp=125.0, vdd=1.71),
    Crossing("ss-rclow", "ss, res/cap low", "ss", rescap="low"),
    Crossing("ff-rchigh", "ff, res/cap high", "ff", rescap="high"),
]
CROSSING_KEYS = [crossing.key for crossing in CROSSINGS]


def crossing_named(key):
    for crossing in CROSSINGS:
        if crossing.key == key:
            return crossing
    raise ValueError(f"unknown crossing {key!r}")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def workdir(bench, crossing):
    return WORKROOT / crossing.key / bench


def command(bench, crossing):
    folder = str(workdir(bench, crossing))
    if bench == "osc":
        return ["python3", "benches/osc.py", *crossing.options, "--workdir", folder]
    if bench not in BLOCKS:
        raise ValueError(f"unknown bench {bench!r}")
    return ["python3", "-m", "gazquad.blockrun", bench, *crossing.options, "--workdir", folder]


def expected_figures(bench):
    if bench == "osc":
        return list(OSC_FIGURES)
    return spice.expected_figures((spice.ROOT / "benches" / "blocks" / f"{bench}.spice").read_text())


def bench_environment():
    """This interpreter first on the path, and no signoff inputs to redirect the bench."""
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    environment["PATH"] = os.pathsep.join([str(Path(sys.executable).parent),
                                           environment.get("PATH", "")])
    return environment


def cells_digest(folder):
    digests = sorted(hashlib.sha256(path.read_bytes()).hexdigest()
                     for path in Path(folder).rglob("cells.spice"))
    return digests[0][:12] if len(set(digests)) == 1 else None


def run_bench(bench, crossing, root=spice.ROOT):
    """One bench at one crossing, in a fresh folder; its record for the page."""
    folder = root / workdir(bench, crossing)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    arguments = command(bench, crossing)
    record = dict(bench=bench, crossing=crossing.key, command=" ".join(arguments),
                  started=datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                  expected=expected_figures(bench))
    start = time.time()
    timeout = TIMEOUT_S.get(bench, BLOCK_TIMEOUT_S)
    # The bench gets its own process group, so a time-out also ends its ngspice.
    process = subprocess.Popen(arguments, cwd=root, env=bench_environment(), text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=timeout)
        record.update(returncode=process.returncode, stdout=stdout, stderr=stderr)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        stdout, stderr = process.communicate()
        record.update(returncode=None, stdout=stdout, stderr=stderr, timeout_s=timeout)
    record["seconds"] = round(time.time() - start, 1)
    record["cells"] = cells_digest(folder)
    (folder / "stdout.txt").write_text(record["stdout"])
    (folder / "stderr.txt").write_text(record["stderr"])
    return record


# ----------------------------------------------------------------------------
# Figures of a record
# ----------------------------------------------------------------------------
def run_failure(record):
    """Why a whole run failed, or None."""
    if record.get("returncode", 0) is None:
        return f"timed out after {record.get('timeout_s', 0):g} s"
    errors = [line.strip() for line in (record["stdout"] + "\n" + record["stderr"]).splitlines()
              if line.strip().lower().startswith("error")]
    if record["returncode"] != 0:
        return errors[0] if errors else f"exited {record['returncode']}"
    if errors:
        return errors[0]
    return None


def record_figures(record):
    """Every figure of a run: name to (value, None) or (None, reason)."""
    failure = run_failure(record)
    printed = spice.figure_values(record["stdout"])
    names = list(record["expected"]) + [name for name in printed if name not in record["expected"]]
    figures = {}
    for name in names:
        values = printed.get(name, [])
        if failure:
            figures[name] = (None, failure)
        elif not values:
            figures[name] = (None, "not printed")
        elif len(set(values)) > 1:
            figures[name] = (None, f"printed with {len(values)} values")
        elif not math.isfinite(values[0]):
            figures[name] = (None, f"not a finite number ({values[0]})")
        else:
            figures[name] = (values[0], None)
    return figures


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
class Limit:
    def __init__(self, name, bench, figure, minimum=None, maximum=None, unit="",
                 corners=None, at=None):
        self.name, self.bench, self.figure = name, bench, figure
        self.minimum, self.maximum, self.unit = minimum, maximum, unit
        self.corners = corners
        self.at = at or {}

    def applies(self, crossing):
        if self.corners is not None and crossing.corner.name not in self.corners:
            return False
        for key, values in self.at.items():
            value = getattr(crossing.corner, key, None)
            if value is None:
                raise ValueError(f"row {self.name}: unknown 'at' key {key!r}")
            if not any(math.isclose(value, float(entry)) for entry in values):
                return False
        return True

    def missed(self, value):
        return ((self.minimum is not None and value < self.minimum)
                or (self.maximum is not None and value > self.maximum))

    def bound(self):
        unit = f" {self.unit}" if self.unit else ""
        parts = []
        if self.minimum is not None:
            parts.append(f"min {self.minimum:g}{unit}")
        if self.maximum is not None:
            parts.append(f"max {self.maximum:g}{unit}")
        return ", ".join(parts)


def bench_figure(figure):
    """A sign-off figure as (bench, figure) here, or None where no bench here makes it."""
    bench, _, name = figure.partition(".")
    if bench == "osc":
        return "osc", name
    if bench == "blocks":
        for block in BLOCKS:
            if name.startswith(block + "_"):
                return block, name[len(block) + 1:]
    return None


def load_configuration(path):
    path = Path(path)
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    specs = []
    if "include" in data:
        included = spice.ROOT / data["include"]
        if not included.is_file():
            raise ValueError(f"{path}: included file {data['include']} is missing")
        specs += load_configuration(included)
    return specs + data.get("spec", [])


def load_limits(path=CONFIGURATION):
    """Rows with a bound on a figure that a bench here prints; stretch rows are not bounds."""
    limits = []
    for spec in load_configuration(path):
        if spec.get("stretch") or ("min" not in spec and "max" not in spec):
            continue
        if "figure" not in spec or "name" not in spec:
            raise ValueError(f"{path}: a row without a name or figure: {spec}")
        target = bench_figure(spec["figure"])
        if target is None:
            continue
        limits.append(Limit(spec["name"], *target, spec.get("min"), spec.get("max"),
                            spec.get("unit", ""), spec.get("corners"), spec.get("at")))
    return limits


# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------
def value_text(value):
    return f"{value:.5g}"


def short(reason):
    reason = " ".join(reason.replace("|", "/").split())
    return reason if len(reason) <= REASON_WIDTH else reason[:REASON_WIDTH - 3] + "..."


def bench_section(number, bench, records, limits):
    """A bench's table, its rows' misses and failures, and its commands."""
    figures = {key: record_figures(records[key]) for key in CROSSING_KEYS if key in records}
    names = list(expected_figures(bench))
    for entries in figures.values():
        names += [name for name in entries if name not in names]

    misses, failures = [], []
    rows = []
    for name in names:
        cells = []
        for crossing in CROSSINGS:
            if crossing.key not in figures:
                cells.append("failed: not run")
                failures.append((bench, crossing.key, name, "not run"))
                continue
            value, reason = figures[crossing.key].get(name, (None, "not printed"))
            if value is None:
                cells.append(f"failed: {short(reason)}")
                failures.append((bench, crossing.key, name, reason))
                continue
            missed = [limit for limit in limits
                      if limit.bench == bench and limit.figure == name
                      and limit.applies(crossing) and limit.missed(value)]
            if missed:
                cells.append(f"{value_text(value)} missed ({'; '.join(limit.bound() for limit in missed)})")
                misses += [(bench, crossing.key, name, value, limit) for limit in missed]
            else:
                cells.append(value_text(value))
        rows.append([f"`{name}`"] + cells)

    lines = [f"## {number}. {bench}", ""]
    title = "oscillator bench" if bench == "osc" else f"{bench} testbench"
    lines.append(f"The {title} gives these figures at the four crossings.")
    lines.append("")
    lines += markdown_table(["Figure"] + [crossing.title for crossing in CROSSINGS], rows)
    bounded = [limit for limit in limits if limit.bench == bench]
    if bounded:
        lines.append("")
        judged = ", ".join(f"{limit.name} for `{limit.figure}` ({limit.bound()})" for limit in bounded)
        lines.append(f"A figure is marked missed where it falls outside its sign-off row, "
                     f"which is {judged}.")
    reasons = []
    for crossing in CROSSINGS:
        if crossing.key not in figures:
            reasons.append(f"{crossing.title}: not run")
        elif run_failure(records[crossing.key]):
            reasons.append(f"{crossing.title}: {run_failure(records[crossing.key])}")
        else:
            reasons += [f"{crossing.title}: `{name}` {reason}"
                        for _, key, name, reason in failures if key == crossing.key]
    if reasons:
        lines.append("")
        lines.append("The failed runs and figures are listed below.")
        lines.append("")
        lines += [f"- {' '.join(reason.split())}" for reason in reasons]
    lines += ["", "The figures were made by these commands, one run each.", "", "```"]
    for crossing in CROSSINGS:
        record = records.get(crossing.key)
        if record is None:
            lines.append(f"# {crossing.title}: not run")
            lines.append(" ".join(command(bench, crossing)))
            continue
        cells = f", netlist sha256 {record['cells']}" if record.get("cells") else ""
        lines.append(f"# {crossing.title}: started {record['started']}, "
                     f"{record['seconds']:g} s{cells}")
        lines.append(record["command"])
    lines.append("```")
    return lines, misses, failures


def markdown_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    lines = ["| " + " | ".join(text.ljust(width) for text, width in zip(header, widths)) + " |",
             "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
    for row in rows:
        lines.append("| " + " | ".join(text.ljust(width) for text, width in zip(row, widths)) + " |")
    return lines


def page(records, limits, benches=BENCHES):
    """The page text, its misses and its failures, from every stored record."""
    lines = [
        "Generated by `python3 -m gazquad.crossings` from the schematics in circuits/; "
        "rerun it in place of editing this page.",
        "",
        "# gazquad corner crossings",
        "",
        "Every block testbench and the oscillator bench are run once outside sign-off at the "
        "crossings that the supply and temperature ranges allow. The sign-off corners pair slow "
        "devices with 125 C, 1.71 V and high resistors and capacitors, and fast devices with "
        "-40 C, 1.89 V and low ones. The crossings move one of these away from its corner, and "
        "every figure here comes from the transistor schematics at that crossing.",
        "",
        "A figure that a sign-off row bounds at the corners is marked missed where it falls "
        "outside that bound. A run that fails, or a figure that is not printed, reads failed "
        "with its reason.",
        "",
        "Each run is kept in build/crossings/records.json, and `--bench` or `--crossing` reruns "
        "a subset into the same page. The page can therefore hold runs of different times, "
        "so each command below carries its start time and the digest of the cell netlist it "
        "simulated.",
        "",
        "## 1. Crossings",
        "",
        "The four crossings are listed below.",
        "",
    ]
    lines += markdown_table(["Crossing", "Devices, temperature, supply, passives", "Options"],
                            [[crossing.title, crossing.description,
                              "`" + " ".join(crossing.options) + "`"] for crossing in CROSSINGS])
    all_misses, all_failures = [], []
    for number, bench in enumerate(benches, start=2):
        bench_records = {key: record for (name, key), record in records.items() if name == bench}
        section, misses, failures = bench_section(number, bench, bench_records, limits)
        lines += [""] + section
        all_misses += misses
        all_failures += failures
    return "\n".join(lines) + "\n", all_misses, all_failures


# ----------------------------------------------------------------------------
# Stored records
# ----------------------------------------------------------------------------
def load_records(path):
    if not path.exists():
        return {}
    data = json.loads(path.read_text())
    return {(record["bench"], record["crossing"]): record for record in data}


def save_records(path, records):
    path.parent.mkdir(parents=True, exist_ok=True)
    ordered = [records[key] for key in sorted(records, key=lambda key: (
        BENCHES.index(key[0]) if key[0] in BENCHES else len(BENCHES),
        CROSSING_KEYS.index(key[1]) if key[1] in CROSSING_KEYS else len(CROSSINGS)))]
    path.write_text(json.dumps(ordered, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the benches at the corner crossings.")
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="run this bench only (repeatable); the others keep their stored runs")
    parser.add_argument("--crossing", action="append", choices=CROSSING_KEYS,
                        help="run at this crossing only (repeatable)")
    parser.add_argument("--page-only", action="store_true",
                        help="write the page from the stored runs without running a bench")
    parser.add_argument("--page", default=str(PAGE))
    args = parser.parse_args(argv)

    limits = load_limits()
    store = spice.ROOT / WORKROOT / RECORDS
    records = load_records(store)
    if not args.page_only:
        benches = [bench for bench in BENCHES if bench in (args.bench or BENCHES)]
        crossings = [crossing for crossing in CROSSINGS
                     if crossing.key in (args.crossing or CROSSING_KEYS)]
        for bench in benches:
            for crossing in crossings:
                print(f"{bench} at {crossing.title}", file=sys.stderr, flush=True)
                record = run_bench(bench, crossing)
                records[(bench, crossing.key)] = record
                save_records(store, records)
                failure = run_failure(record)
                if failure:
                    print(f"  failed: {failure}", file=sys.stderr, flush=True)

    text, misses, failures = page(records, limits)
    Path(args.page).write_text(text)
    for bench, key, name, value, limit in misses:
        print(f"missed: {bench} {name} = {value_text(value)} at {crossing_named(key).title} "
              f"({limit.name}, {limit.bound()})")
    reported = set()
    for bench, key, name, reason in failures:
        record = records.get((bench, key))
        whole = record is None or run_failure(record)
        if whole and (bench, key) in reported:
            continue
        reported.add((bench, key))
        subject = bench if whole else f"{bench} {name}"
        print(f"failed: {subject} at {crossing_named(key).title}: {reason}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
