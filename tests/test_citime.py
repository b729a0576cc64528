import json
from pathlib import Path

import pytest

from kadlocksizer import citime

CASES = Path(__file__).resolve().parent / "cases"


def test_seconds_of_each_check_and_total():
    text = citime.table(CASES / "report_open.json")
    assert text.splitlines() == [
        "check,status,seconds",
        "lock,pass,0.2",
        "drc,pass,41.5",
        "spec,open,120.2",
        "total,OPEN,161.9",
    ]


def test_missing_report_fails(tmp_path):
    with pytest.raises(citime.ReportError, match="cannot read"):
        citime.table(tmp_path / "report.json")


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"drc": ')
    with pytest.raises(citime.ReportError, match="not JSON"):
        citime.table(path)


def test_report_without_checks_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN"}))
    with pytest.raises(citime.ReportError, match="no checks"):
        citime.table(path)


def test_check_without_seconds_fails(tmp_path):
    report = json.loads((CASES / "report_open.json").read_text())
    del report["checks"]["drc"]["seconds"]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(citime.ReportError, match="'drc' has no seconds"):
        citime.table(path)
