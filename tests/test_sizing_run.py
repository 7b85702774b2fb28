"""`python -m axtrode.sizing` runs on the kit and reproduces the committed sizing file."""
from pathlib import Path

import yaml

from axtrode.paths import SIZING_FILE
from axtrode.sizing.__main__ import main


def test_sizing_writes_and_matches_committed(tmp_path):
    out, doc = tmp_path / "sizing.yaml", tmp_path / "sizing.md"
    assert main(["--sizing-file", str(out), "--doc", str(doc)]) == 0
    fresh = yaml.safe_load(out.read_text())
    assert {"pixel", "buffer"} <= set(fresh)
    # one place per fact: the committed sizes are what the hand analysis gives today
    assert fresh == yaml.safe_load(SIZING_FILE.read_text()), "spec/sizing.yaml is stale: run `make sizing`"
    text = doc.read_text()
    for eqn in ("eq. 2", "eq. 5", "eq. 6", "eq. 7", "eq. 8", "eq. 9", "eq. 10"):
        assert eqn.lower() in text.lower(), f"docs/sizing.md does not cite {eqn}"
    assert "Predicted margins" in text
