# ----------------------------------------------------------------------------
# record.py       recorded model figures from a blocks run
# ----------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

from gazquad import model

CORNERS = ("tt", "ss", "ff")
DIGITS = 6


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.{DIGITS}g}")
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    return value


def recorded(blocks, run):
    """The fit of each corner's blocks run, checked as model parameters."""
    figures = {"generator": "python3 -m gazquad.record", "run": run, "corners": {}}
    for corner in CORNERS:
        path = Path(blocks) / corner / "model_parameters.json"
        if not path.exists():
            raise model.ModelError(f"{path}: missing")
        parameters = model.Parameters.from_json(path)
        data = json.loads(path.read_text())
        if parameters.corner != corner:
            raise model.ModelError(f"{path}: fitted at {parameters.corner}, not {corner}")
        if not parameters.has_detector:
            raise model.ModelError(f"{path}: no detector figures")
        figures["corners"][corner] = rounded(data)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="recorded model figures from a blocks run")
    parser.add_argument("blocks", help="the blocks bench's folder, with tt, ss and ff beneath")
    parser.add_argument("--run", required=True, help="the run that made the folder")
    parser.add_argument("--out", default=str(model.RECORDED))
    arguments = parser.parse_args(argv)
    try:
        figures = recorded(arguments.blocks, arguments.run)
    except model.ModelError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(json.dumps(figures, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
