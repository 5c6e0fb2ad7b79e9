# ----------------------------------------------------------------------------
# spice.py        ngspice decks, corner headers and printed figures
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = KIT / "libs.tech" / "combined"
CELL_LIBRARY = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
#          process  temp  vdd   res/cap
CORNERS = {
    "tt": ("tt",      27, 1.80, "typical"),
    "ss": ("ss",     125, 1.71, "high"),
    "ff": ("ff",     -40, 1.89, "low"),
}

LEAF_CELLS = [
    "bias", "pfd", "charge_pump", "loop_filter", "vco_bias", "ring",
    "duty_trim", "quad_divider", "output_buffer", "feedback_divider",
    "spacing_detector", "comparator",
]

# ngspice's last resort for a failed operating point, which settles wherever
# the run leaves it
TRANSIENT_OP = "Transient op started"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
FAILURE_LINE = re.compile(
    r"(^\s*error|error on line|simulation interrupted|timestep too small|"
    r"doanalyses:|could not find|unknown subckt|no such vector|"
    r"measure.*failed|fatal|" + re.escape(TRANSIENT_OP) + ")", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


RESCAP = ("typical", "high", "low")


class Corner:
    def __init__(self, name, temp=None, vdd=None, rescap=None):
        if name not in CORNERS:
            raise ValueError(f"unknown corner {name!r}")
        process, default_temp, default_vdd, default_rescap = CORNERS[name]
        if rescap is not None and rescap not in RESCAP:
            raise ValueError(f"unknown res/cap corner {rescap!r}")
        self.name = name
        self.process = process
        self.temp = default_temp if temp is None else float(temp)
        self.vdd = default_vdd if vdd is None else float(vdd)
        self.rescap = default_rescap if rescap is None else rescap

    @property
    def label(self):
        """Folder name: process, temperature, supply and, where moved, res/cap."""
        text = f"{self.name}-{self.temp:g}-{self.vdd:g}"
        if self.rescap != CORNERS[self.name][3]:
            text += f"-rc{self.rescap}"
        return text

    @classmethod
    def from_environment(cls):
        name = os.environ.get("SIGNOFF_CORNER", "tt")
        temp = os.environ.get("SIGNOFF_TEMP")
        vdd = os.environ.get("SIGNOFF_VDD")
        return cls(name, temp, vdd)


def design_header(corner):
    """Model includes for a corner when the bench runs outside signoff."""
    res = {"typical": "nom", "high": "high", "low": "low"}[corner.rescap]
    rescap = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high",
              "low": "res_low__cap_low"}[corner.rescap]
    continuous = MODELS / "continuous"
    lines = [
        f"* {corner.name} temp={corner.temp:g} res/cap {corner.rescap}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{corner.process}.spice",
        f".include {continuous}/parameters_res_{res}.spice",
        f".include {continuous}/parameters_cap_{res}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {MODELS}/corners/{corner.process}.spice",
        f".include {MODELS}/corners/{corner.process}/specialized_cells.spice",
        f".include {MODELS}/rescap/{rescap}.spice",
        f".include {MODELS}/rescap/{rescap}__lin.spice",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def design_netlist(cells=LEAF_CELLS):
    parts = []
    for cell in cells:
        path = ROOT / "circuits" / f"{cell}.spice"
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts)


def inputs(workdir, corner):
    """Header and cell netlist paths: signoff's where given, else written here."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        for path in (header, netlist):
            if not Path(path).is_file():
                raise SimulationError(f"missing input file {path}")
        return Path(header), Path(netlist)
    workdir.mkdir(parents=True, exist_ok=True)
    header_path = workdir / "header.spice"
    netlist_path = workdir / "cells.spice"
    header_path.write_text(design_header(corner))
    netlist_path.write_text(design_netlist())
    return header_path, netlist_path


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def assemble(title, header, netlist, body, includes=()):
    lines = [f"* {title}", f".include {header}", f".include {CELL_LIBRARY}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n" + body.rstrip() + "\n.end\n"


def bench_body(path):
    """A bench file without its title line."""
    text = Path(path).read_text().splitlines()
    if not text or not text[0].startswith("*"):
        raise SimulationError(f"{path}: a bench starts with a title line")
    return "\n".join(text[1:])


PART_LINE = re.compile(r"^\*\s*part:(.*)$", re.MULTILINE)


def bench_parts(body):
    """A bench's decks as part name -> deck body.

    A bench without '* part:' lines is one deck, named "". With them, each part
    runs the text ahead of the first part line followed by its own text.
    """
    marks = list(PART_LINE.finditer(body))
    if not marks:
        return {"": body}
    common = body[:marks[0].start()]
    parts = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        fields = mark.group(1).split()
        if len(fields) != 1 or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", fields[0]):
            raise SimulationError(f"a part line needs one plain name: {mark.group(0)!r}")
        name = fields[0]
        if name in parts:
            raise SimulationError(f"the bench names part {name} twice")
        own = body[mark.end():following.start() if following else len(body)]
        if ".control" not in own:
            raise SimulationError(f"part {name} has no .control block")
        parts[name] = common + mark.group(0) + own
    return parts


def expected_figures(text, tag="expects"):
    """Figures named on the bench's '* expects:' lines, or on the lines of another tag."""
    names = []
    for line in text.splitlines():
        match = re.match(rf"^\*\s*{tag}:\s*(.*)$", line)
        if match:
            names += match.group(1).split()
    if not names:
        raise SimulationError(f"the bench names no figure on an '* {tag}:' line")
    if len(set(names)) != len(names):
        raise SimulationError("the bench names a figure twice")
    return names


def model_figures(text):
    """The figures that the loop model takes from a bench, and whether the bench runs short.

    A bench with '* model:' lines leaves out what the model does not take when the
    control variable model_figures is set; one without them runs whole.
    """
    expected = expected_figures(text)
    if not re.search(r"^\*\s*model:", text, re.MULTILINE):
        return expected, False
    names = expected_figures(text, "model")
    unknown = [name for name in names if name not in expected]
    if unknown:
        raise SimulationError(f"model figures {unknown} are not among the expected figures")
    return names, True


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------
# A bench may run a few independent decks side by side on threads, so the CPU
# time of every command is counted to the thread that started it.
_usage = threading.local()
POLL_S = 0.05


def thread_cpu_seconds():
    """User and system CPU seconds of the commands that this thread ran through call()."""
    return getattr(_usage, "seconds", 0.0)


def call(command, cwd, log, timeout):
    """Run a command with its stdout and stderr in log; return (exit code, output).

    The child is reaped with wait4, so its CPU time is counted to this thread.
    """
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    deadline = time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            process.kill()
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            _usage.seconds = thread_cpu_seconds() + usage.ru_utime + usage.ru_stime
            raise subprocess.TimeoutExpired(command, timeout)
        time.sleep(POLL_S)
    process.returncode = os.waitstatus_to_exitcode(status)
    _usage.seconds = thread_cpu_seconds() + usage.ru_utime + usage.ru_stime
    return process.returncode, Path(log).read_text(errors="replace")


def write_spiceinit(workdir):
    """One thread a run; written through a rename, so a run beside it never reads half a file."""
    path = Path(workdir) / ".spiceinit"
    text = "set num_threads=1\n"
    if path.is_file() and path.read_text() == text:
        return
    partial = path.with_name(f".spiceinit.{threading.get_ident()}")
    partial.write_text(text)
    os.replace(partial, path)


def run(deck_text, workdir, name, timeout=1800):
    """Run one deck in batch mode; return its output, raising on any failure."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.spice"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    write_spiceinit(workdir)
    try:
        code, output = call(["ngspice", "-b", deck.name], workdir, log, timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: timed out after {timeout} s") from error
    if code != 0:
        raise SimulationError(f"{name}: ngspice exited {code}, see {log}")
    for line in output.splitlines():
        if FAILURE_LINE.search(line):
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    return output


def figure_values(text):
    """Every value printed for each name, in order."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            values.setdefault(match.group(1), []).append(value)
    return values


def parse_figures(text):
    return {name: values[-1] for name, values in figure_values(text).items()}


def checked_figures(output, expected, name):
    """The expected figures, each printed once with a finite value."""
    values = figure_values(output)
    figures = {}
    for figure in expected:
        if figure not in values:
            raise SimulationError(f"{name}: no figure {figure} was printed")
        if len(set(values[figure])) > 1:
            raise SimulationError(f"{name}: figure {figure} was printed with {len(values[figure])} values")
        figures[figure] = values[figure][0]
        if not math.isfinite(figures[figure]):
            raise SimulationError(f"{name}: figure {figure} is {figures[figure]}")
    return figures


def read_table(path):
    """Columns written by ngspice wrdata: x y pairs for each vector."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from error
    rows = []
    for number, line in enumerate(text.split("\n"), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: not a number in {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in row):
            raise SimulationError(f"{path}:{number}: non-finite value")
        if rows and len(row) != len(rows[0]):
            raise SimulationError(f"{path}:{number}: {len(row)} columns, {len(rows[0])} expected")
        rows.append(row)
    if not rows:
        raise SimulationError(f"{path}: no data")
    return rows
