import pytest

from bulwarc import ROOT, BuildError
from bulwarc.checks import antennas

CASES = ROOT / "tests" / "cases" / "antennas"
CLEAN = (CASES / "clean.log").read_text()


def test_clean_log_counts_nothing():
    assert antennas.counts(CLEAN, "clean.log") == {"net": 0, "pin": 0}


@pytest.mark.parametrize("nets, pins", [(1, 0), (0, 1), (3, 2), (2, 3)])
def test_counts_are_read_in_either_size(nets, pins):
    text = CLEAN.replace("Found 0 net", f"Found {nets} net").replace("Found 0 pin", f"Found {pins} pin")
    assert antennas.counts(text, "case.log") == {"net": nets, "pin": pins}


@pytest.mark.parametrize("edit, says", [
    (lambda text: "", "no count of net or pin violations"),
    (lambda text: text.replace("[INFO ANT-0001] Found 0 pin violations.\n", ""), "no count of pin violations"),
    (lambda text: text.replace("Found 0 net", "Found many net"), "cannot read"),
    (lambda text: text.replace("Found 0 net violations.", "Found 0 net violations"), "cannot read"),
    (lambda text: text.replace("ANT-0002] Found 0 net", "ANT-0002] Found 0 pin"), "cannot read"),
    (lambda text: text + "[WARNING ANT-0010] no antenna rules for Metal2\n", "cannot read"),
    (lambda text: text + "[INFO ANT-0002] Found 0 net violations.\n", "a second count of net"),
])
def test_missing_or_garbled_counts_stop(edit, says):
    with pytest.raises(BuildError, match=says):
        antennas.counts(edit(CLEAN), "case.log")


def test_missing_database_stops(tmp_path):
    with pytest.raises(BuildError, match="no routed database"):
        antennas.check(tmp_path / "none.odb", tmp_path / "runs")
    assert antennas.main([str(tmp_path / "none.odb"), "--report", str(tmp_path / "strip.md")]) == 1


BLOCK = {"block": "bw_strip", "die": [129955, 42345], "core": [124800, 30240], "masters": {"bw_inv_8": 16}}


@pytest.mark.parametrize("found, status", [({"net": 0, "pin": 0}, 0), ({"net": 1, "pin": 0}, 1),
                                           ({"net": 0, "pin": 1}, 1)])
def test_one_violation_fails(tmp_path, monkeypatch, capsys, found, status):
    monkeypatch.setattr(antennas, "check", lambda odb: (found, BLOCK))
    report = tmp_path / "strip.md"
    assert antennas.main([str(tmp_path / "block.odb"), "--report", str(report)]) == status
    assert capsys.readouterr().out.rstrip().endswith("pass" if status == 0 else "FAIL")
    text = report.read_text()
    assert "| die | 129.955 by 42.345 um |" in text
    assert f"| antenna violations, nets | {found['net']} |" in text
