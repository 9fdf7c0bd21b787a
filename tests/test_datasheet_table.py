"""Datasheet table from sign-off values."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet_table"


@pytest.fixture(autouse=True)
def from_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def written(tmp_path, extracted="extracted.csv", schematic="schematic.csv"):
    datasheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", datasheet)
    status = datasheet_table.main(["--config", str(CASES / "config.toml"), "--extracted", str(CASES / extracted),
                                   "--schematic", str(CASES / schematic), "--datasheet", str(datasheet)])
    return status, datasheet.read_text()


def test_rows_in_order_with_both_netlists(tmp_path):
    status, text = written(tmp_path)
    assert status == 0
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    assert lines[0].startswith("| Row | Limit | Unit | tt schematic | tt extracted | ss_cold schematic")
    assert lines[1] == "| sBB edge to DET | 300 or less | ns | 98.5 | 92.6 |  | 90.3 | 106 | 92.9 |"
    assert lines[2] == "| Average power (stretch) | 0.6 or less | mW |  | 0.866 |  |  |  |  |"
    # Samples at a corner give their span, least first
    assert lines[3] == "| Fewest RFOUT cycles in a burst | 30 or more | cycles |  | 31 to 35 |  |  |  |  |"
    # A statistic over the samples is placed at its corner
    assert lines[4] == "| Share of samples that fire untrimmed (stretch) | no limit |  |  | 0 |  |  |  |  |"


def test_text_outside_the_markers_is_kept(tmp_path):
    _, text = written(tmp_path)
    assert text.startswith("# Datasheet\n\nText before.")
    assert text.rstrip().endswith("Text after.")
    assert "old table" not in text


def test_garbled_value_fails(tmp_path):
    status, text = written(tmp_path, extracted="garbled.csv")
    assert status == 1
    assert "old table" in text


def test_missing_values_fail(tmp_path):
    status, _ = written(tmp_path, schematic="missing.csv")
    assert status == 1


def test_datasheet_without_markers_fails(tmp_path):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text("# Datasheet\n")
    status = datasheet_table.main(["--config", str(CASES / "config.toml"), "--extracted", str(CASES / "extracted.csv"),
                                   "--schematic", str(CASES / "schematic.csv"), "--datasheet", str(datasheet)])
    assert status == 1
