import json

import pytest

from tools import reported


def report(notes):
    return {"checks": {"spec": {"status": "open", "notes": notes}}}


MEASURED = "stretch row exc_compliance_100u, measured on the schematic: 0.899584 V (no limit) at tt"
UNMEASURED = ("stretch row exc_compliance_10u, not measured: 2 of 5 runs gave no value: at "
              "ss_cold high_range=0, ngspice: Error: The operating point could not be simulated")


def test_measured_rows_pass(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report([MEASURED, "gs_bias: simulated from the SPICE netlist"])))
    assert reported.main([str(path)]) == 0


@pytest.mark.parametrize("notes", [[UNMEASURED, MEASURED], [MEASURED, UNMEASURED]])
def test_unmeasured_row_fails_in_either_order(tmp_path, capsys, notes):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report(notes)))
    assert reported.main([str(path)]) == 1
    assert "exc_compliance_10u" in capsys.readouterr().out


def test_second_report_is_read_too(tmp_path):
    good, bad = tmp_path / "good.json", tmp_path / "bad.json"
    good.write_text(json.dumps(report([MEASURED])))
    bad.write_text(json.dumps(report([UNMEASURED])))
    assert reported.main([str(good), str(bad)]) == 1


@pytest.mark.parametrize("text", ["", "{not json", json.dumps({"checks": {}}),
                                  json.dumps({"checks": {"spec": {"status": "open"}}})])
def test_missing_or_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    assert reported.main([str(path)]) == 1


def test_absent_report_fails(tmp_path):
    assert reported.main([str(tmp_path / "report.json")]) == 1
