from pathlib import Path

import klayout.db as db
import pytest

from noomix import spacing
from noomix.spacing import SpacingError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parents[1]
CORE = ROOT / "build/layout/mixer_core/mixer_core.gds"


def cases():
    rows = []
    for line in (CASES / "spacing.txt").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, expected, boxes = line.split(None, 2)
        counts = {rule: int(n) for rule, n in (item.split("=") for item in expected.split(","))}
        rows.append(pytest.param([box.split() for box in boxes.split(";")], counts, id=name))
    return rows


def write(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, *coords in boxes:
        index = layout.layer(*spacing.LAYERS[name])
        top.shapes(index).insert(db.DBox(*map(float, coords)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("boxes, counts", cases())
def test_known_case(tmp_path, boxes, counts):
    found = spacing.violations(write(tmp_path / "case.gds", boxes), "top")
    for rule, count in counts.items():
        assert len(found[rule]) == count, spacing.report(found)
    others = {rule: places for rule, places in found.items() if rule not in counts}
    assert not any(others.values()), spacing.report(others)


def test_kit_rules_are_read():
    rules = spacing.kit_rules()
    assert rules["e"] == (0.24, 0.39, 1.0)
    assert rules["f"] == (0.6, 10.0, 10.0)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(SpacingError, match="no layout"):
        spacing.violations(tmp_path / "none.gds")


def test_missing_rule_fails(tmp_path):
    table = tmp_path / "tech.json"
    table.write_text('{"drc_rules": {"Mn_e": 0.24, "Mn_e_w": 0.39}}')
    with pytest.raises(SpacingError, match="Mn_e_cr"):
        spacing.kit_rules(table)


def test_drawn_core():
    # the core that make layout drew; make check draws it before the tests
    assert CORE.is_file(), f"{CORE} is missing: run make layout"
    found = spacing.violations(CORE, "mixer_core")
    assert set(found) == {f"M{n}.{r}" for n in range(2, 6) for r in "ef"}
    assert not any(found.values()), spacing.report(found)
