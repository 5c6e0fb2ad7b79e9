# ----------------------------------------------------------------------------
# test_generated.py  committed netlists equal their generator's output
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_spacing_detector_is_current(tmp_path):
    output = tmp_path / "spacing_detector.spice"
    subprocess.run([sys.executable, str(ROOT / "circuits" / "generators" / "spacing_detector.py"),
                    str(output)], check=True, capture_output=True)
    assert output.read_text() == (ROOT / "circuits" / "spacing_detector.spice").read_text()
