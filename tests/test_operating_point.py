# ----------------------------------------------------------------------------
# test_operating_point.py   whole-chip operating point with either divider
# ----------------------------------------------------------------------------
import concurrent.futures
import os
import subprocess

import pytest

from gazquad import loop, spice

CORNERS = ("tt", "ss", "ff")
EXTRACTED = spice.ROOT / "build" / "extracted" / "quad_divider.spice"
BAND = 12
VCTRL = 0.9


def extracted_divider():
    """Magic's capacitance extraction of the drawn divider, built from the layout script."""
    environment = dict(os.environ)
    for command in (["make", "layout"],
                    ["signoff", "extract", "signoff/gazquad.toml", "quad_divider"]):
        result = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True,
                                env=environment)
        assert result.returncode == 0, f"{' '.join(command)}: {result.stdout}{result.stderr}"
    text = EXTRACTED.read_text()
    assert "* quad_divider" in text.lower() or ".subckt quad_divider" in text.lower()
    return text


def netlists(folder, extracted):
    schematic = folder / "schematic.spice"
    schematic.write_text(spice.design_netlist())
    drawn = folder / "extracted.spice"
    others = [cell for cell in spice.LEAF_CELLS if cell != "quad_divider"]
    drawn.write_text(spice.design_netlist(others) + "\n" + extracted)
    return {"schematic": schematic, "extracted": drawn}


def transient_start(folder, header, cells):
    """The loop deck's own start: the transient's operating point with every .ic."""
    values = {**loop.open_values(BAND, VCTRL, 2e-12), "max_step": 1e-12}
    return spice.run(loop.deck("operating point", header, cells, values), folder, "loop",
                     timeout=600)


def load_start(folder, header, cells):
    """The vctrl load deck's operating point, with the divider held by its inductors."""
    output = spice.run(loop.load_deck("operating point", header, cells, BAND, VCTRL),
                       folder, "load", timeout=600)
    return loop.hold_currents(output)


@pytest.fixture(scope="module")
def starts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("operating_point")
    cells = netlists(folder, extracted_divider())
    runs = {}
    for corner in CORNERS:
        header = folder / f"header_{corner}.spice"
        header.write_text(spice.design_header(spice.Corner(corner)))
        for kind, netlist in cells.items():
            for deck, function in (("transient", transient_start), ("load", load_start)):
                runs[corner, kind, deck] = (function, folder / f"{deck}-{corner}-{kind}",
                                            header, netlist)
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as pool:
        futures = {key: pool.submit(function, *arguments)
                   for key, (function, *arguments) in runs.items()}
        results = {}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except spice.SimulationError as error:
                results[key] = error
    return results


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", ["schematic", "extracted"])
@pytest.mark.parametrize("deck", ["transient", "load"])
def test_operating_point_needs_no_fallback(starts, corner, kind, deck):
    result = starts[corner, kind, deck]
    assert not isinstance(result, Exception), str(result)
    if deck == "transient":
        assert spice.TRANSIENT_OP not in result
