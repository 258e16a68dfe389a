import os
import shutil

import pytest

from scripts.datasheet import DatasheetError, margin, read_values, table, worst

CASE = os.path.join("tests", "cases", "datasheet")
CONFIG = os.path.join(CASE, "config.toml")
RUN = os.path.join(CASE, "run")


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def lines_by_row():
    _, lines = table(CONFIG, RUN)
    return {line[0]: line for line in lines}


def test_known_table():
    rows = lines_by_row()
    # gain: 0.85 is 0.05 from its floor, 1.2 is 0.1 from its ceiling
    assert rows["gain"][6:10] == ("0.85", "ss temp=0", "mV/fC", "0.05")
    assert rows["gain"][4] == "1.1"
    assert rows["peaking"][6:8] == ("23.5", "ss temp=85") and rows["peaking"][9] == "1.5"
    assert rows["margin"][6:8] == ("63", "ff temp=27")
    assert rows["agreement"][10].startswith("pending: not built")
    assert rows["inl"][1] == "stretch" and "not measured" in rows["inl"][10]
    assert rows["agreement"][0] == "agreement" and "model" not in rows["gain"][10]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    points = [("a", 1.2), ("b", 0.85), ("c", 1.1)][::order]
    assert worst(points, 0.8, 1.3) == ("b", 0.85)
    assert worst(points, None, 1.3) == ("a", 1.2)
    assert worst(points, 0.8, None) == ("b", 0.85)
    assert worst(points, None, None) == ("a", 1.2)


def test_margin_sign():
    assert margin(1.4, 0.8, 1.3) == pytest.approx(-0.1)
    assert margin(24, None, 25) == pytest.approx(1)
    assert margin(59, 60, None) == pytest.approx(-1)


def test_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError):
        table(CONFIG, str(tmp_path))


def test_garbled_values_fail(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    path = tmp_path / "run" / "spec" / "values.csv"
    path.write_text(path.read_text() + "gain,tt temp=0,nan,mV/fC,schematic\n")
    with pytest.raises(DatasheetError):
        read_values(str(path))
    path.write_text("row,where,value\ngain,tt,1\n")
    with pytest.raises(DatasheetError):
        read_values(str(path))


def test_row_without_result_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    report = tmp_path / "run" / "report.json"
    report.write_text(report.read_text().replace('"name": "gain"', '"name": "other"'))
    with pytest.raises(DatasheetError):
        table(CONFIG, str(tmp_path / "run"))
