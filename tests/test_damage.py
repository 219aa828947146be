"""The damage suite's ledger (mestick/damage.py) and the stage runner's verdict on it."""
from mestick import damage


def test_record_appends_one_json_line_and_prints(tmp_path, monkeypatch, capsys):
    led = tmp_path / "damage.jsonl"
    monkeypatch.setenv(damage.LEDGER_ENV, str(led))
    damage.record("m1_spacing", "DRC", True, "sg13g2_8t", "M1.b 1")
    damage.record("inner_cut", "LVS", False, "sg13g2_7t")
    recs = damage.read(led)
    assert [(r["case"], r["caught"], r["template"]) for r in recs] == [
        ("m1_spacing", True, "sg13g2_8t"), ("inner_cut", False, "sg13g2_7t")]
    out = capsys.readouterr().out
    assert "damage m1_spacing [sg13g2_8t]: caught by DRC (M1.b 1)" in out
    assert "damage inner_cut [sg13g2_7t]: NOT caught by LVS" in out


def test_without_a_ledger_nothing_is_written(tmp_path, monkeypatch):
    monkeypatch.delenv(damage.LEDGER_ENV, raising=False)
    monkeypatch.chdir(tmp_path)
    damage.record("m1_spacing", "DRC", True)
    assert list(tmp_path.iterdir()) == []


def rec(case, check, caught, template="sg13g2_8t"):
    return {"case": case, "check": check, "caught": caught, "template": template, "detail": ""}


def test_every_expected_case_must_be_reported_caught_by_its_check():
    stages = [("drc", "drc", "sg13g2_8t"), ("drc@sg13g2_7t", "drc", "sg13g2_7t"), ("xor", "xor", "sg13g2_8t")]
    records = [rec("m1_spacing", "DRC", True), rec("poly_spacing", "DRC", True),
               rec("m1_spacing", "DRC", True, "sg13g2_7t"),
               rec("poly_spacing", "LVS", True, "sg13g2_7t")]          # caught, but not by the named check
    got = {(s, c): r for s, c, _, r in damage.verdicts(stages, records)}
    assert got == {("drc", "m1_spacing"): "caught", ("drc", "poly_spacing"): "caught",
                   ("drc@sg13g2_7t", "m1_spacing"): "caught", ("drc@sg13g2_7t", "poly_spacing"): "NOT caught"}
    # a stage that ran none of its cases: every one 'not reported'; one record missed of several: not caught
    got = damage.verdicts([("liberty-ci", "liberty-ci", "sg13g2_8t")], [])
    assert [r for *_, r in got] == ["not reported"]
    got = damage.verdicts([("liberty-ci", "liberty-ci", "sg13g2_8t")],
                          [rec("Liberty delay halved", "re-simulation", True),
                           rec("Liberty delay halved", "re-simulation", False)])
    assert [r for *_, r in got] == ["NOT caught"]
    assert "0 of 1 damage cases caught" in damage.table(got)


def test_the_damage_list_is_expected_of_make_test():
    """Every damage case of mestick/damage.py is asked of some stage of `make test`."""
    import re
    from conftest import ROOT
    mk = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    stages = set(re.findall(r"[\w-]+", " ".join(re.findall(r"^STAGES [:+]= (.*)", mk, re.M))))
    asked = {c for t, cases in damage.EXPECTED.items() if t in stages for c, _ in cases}
    for case in ("m1_spacing", "poly_spacing", "inner_cut", "feedback_contact", "LEF pin moved",
                 "Liberty delay halved", "MXT2 order with pin A blocked", "DLATP_1 D<->G", "CKMUX2_1 S<->I1",
                 "ICGP_1 latch open while GCLK is on"):
        assert case in asked, case
