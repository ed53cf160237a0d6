import importlib.util
import json

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("bench_deck", ROOT / "scripts" / "bench_deck.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def report(tmp_path, drc):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"drc": drc}}))
    return path


def test_kit_seconds_are_read(tmp_path):
    assert bench.kit_drc(report(tmp_path, {"status": "pass", "seconds": 13.3})) == 13.3


@pytest.mark.parametrize("drc, message", [
    ({"status": "fail", "seconds": 13.3}, "did not pass"),
    ({"status": "pass"}, "no drc result"),
    ({"status": "pass", "seconds": "soon"}, "no drc result"),
    ({"status": "pass", "seconds": 0}, "took 0"),
])
def test_kit_result_that_cannot_be_used(tmp_path, drc, message):
    with pytest.raises(ValueError, match=message):
        bench.kit_drc(report(tmp_path, drc))


def test_missing_or_garbled_report(tmp_path):
    with pytest.raises(ValueError, match="no drc result"):
        bench.kit_drc(tmp_path / "none.json")
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(ValueError, match="no drc result"):
        bench.kit_drc(tmp_path / "report.json")


# 8 cells, kit 16 s (2 s a cell), deck 4 s on the whole file (0.5 s a cell): a ratio of 0.25

@pytest.mark.parametrize("alone", [{"a": 3.0, "b": 5.0}, {"a": 5.0, "b": 3.0}])
def test_ratios_by_hand(alone):
    cells = dict(alone, **{f"c{n}": 4.0 for n in range(6)})
    lines = bench.summary(16.0, 4.0, cells)
    assert lines[-2].split() == ["whole", "file", "0.50", "2.00", "0.250"]
    assert "takes 0.250 of the kit's time" in lines[-1]
    assert "a cell judged alone takes 1.50 to 2.50" in lines[-1]
