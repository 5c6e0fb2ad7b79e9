# ----------------------------------------------------------------------------
# blockrun.py     run one block testbench at one corner
# ----------------------------------------------------------------------------
import argparse
import resource
import sys

from gazquad import spice


MODEL_SWITCH = ".control\nset model_figures\n.endc\n"


def run_block(name, corner, workroot, header=None, netlist=None, model=False):
    """Figures of one block testbench; with model, those the loop model takes alone."""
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
    deck = spice.assemble(f"{name} testbench", header, netlist, body)
    output = spice.run(deck, workdir, name)
    figures = spice.checked_figures(output, expected, name)
    return {figure: figures[figure] for figure in expected}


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
