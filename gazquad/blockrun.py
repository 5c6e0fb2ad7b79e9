# ----------------------------------------------------------------------------
# blockrun.py     run one block testbench at one corner
# ----------------------------------------------------------------------------
import argparse
import functools
import resource
import sys
from typing import NamedTuple

from gazquad import detector, spice, tasks


MODEL_SWITCH = ".control\nset model_figures\n.endc\n"

# testbenches whose parts run as decks of their own, with the figures formed here
COMBINED = {"spacing_detector": detector.part_figures}


class DeckOutput(NamedTuple):
    output: str
    folder: object
    expected: list


def bench_decks(name, corner, workroot, header=None, netlist=None, model=False):
    """One callable per ngspice deck of a testbench, keyed by part ("" for a single deck).

    A single deck runs in workroot/<name>-<corner>, each part in its own folder below.
    With model, the decks take the figures of the loop model alone where the bench
    names them.
    """
    bench = spice.ROOT / "benches" / "blocks" / f"{name}.spice"
    if not bench.is_file():
        raise spice.SimulationError(f"no testbench {bench}")
    workdir = workroot / f"{name}-{corner.label}"
    if header is None:
        header, netlist = spice.inputs(workdir, corner)
    text = bench.read_text()
    body = spice.bench_body(bench)
    expected = spice.expected_figures(text)
    if model:
        expected, short = spice.model_figures(text)
        if short:
            body = MODEL_SWITCH + body
    parts = spice.bench_parts(body)
    if "" not in parts and name not in COMBINED:
        raise spice.SimulationError(f"{name}: a testbench in parts needs its figures formed in "
                                    f"gazquad.blockrun")

    def run(part, part_body):
        folder = workdir / part if part else workdir
        title = f"{name} testbench, part {part}" if part else f"{name} testbench"
        deck = spice.assemble(title, header, netlist, part_body)
        return DeckOutput(spice.run(deck, folder, name), folder, expected)

    return {part: functools.partial(run, part, part_body) for part, part_body in parts.items()}


def bench_figures(name, outputs):
    """The testbench's expected figures from part -> DeckOutput."""
    if not outputs:
        raise spice.SimulationError(f"{name}: no deck was run")
    expected = next(iter(outputs.values())).expected
    if set(outputs) == {""}:
        return spice.checked_figures(outputs[""].output, expected, name)
    figures = COMBINED[name]({part: (deck.output, deck.folder) for part, deck in outputs.items()})
    missing = [figure for figure in expected if figure not in figures]
    if missing:
        raise spice.SimulationError(f"{name}: no figure {' '.join(missing)} was formed")
    return {figure: figures[figure] for figure in expected}


def run_block(name, corner, workroot, header=None, netlist=None, model=False):
    """Figures of one block testbench, its parts side by side where cores are idle."""
    decks = bench_decks(name, corner, workroot, header, netlist, model)
    done = tasks.side_by_side(decks)
    return bench_figures(name, {part: output for part, (output, _) in done.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one block testbench.")
    parser.add_argument("block")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--rescap", choices=spice.RESCAP,
                        help="resistor and capacitor corner in place of the process corner's own")
    parser.add_argument("--workdir", default=str(spice.ROOT / "build" / "blocks"))
    args = parser.parse_args(argv)

    corner = spice.Corner(args.corner, args.temp, args.vdd, args.rescap)
    try:
        figures = run_block(args.block, corner, spice.Path(args.workdir).resolve())
    except spice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    print(f"# cpu {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
