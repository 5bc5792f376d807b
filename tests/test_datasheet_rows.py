"""datasheet_rows: the specification's rows from signoff's table, and failures on gaps."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_rows as dr  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC words | at most 120 | 66.584 | e- | ff_hot | 54.981 | 66.584 | met on the schematic |
| power words | at most 16 | 15.704 | uW | tt sample 1 | 15.566 | 15.704 | met on the schematic |
"""
LIMITS = {"spec": [{"name": "enc", "about": "ENC words", "figure": "noise.enc_e", "max": 120},
                   {"name": "power", "about": "power words", "figure": "channel.power_uw", "max": 16}]}


def test_rows_keep_signoffs_worst_and_where():
    text = dr.rows_table(dr.table_rows(TABLE), LIMITS)
    enc = next(line for line in text.splitlines() if line.startswith("| enc "))
    assert "66.584 e-" in enc and "ff_hot" in enc and "54.981 to 66.584 e-" in enc
    power = next(line for line in text.splitlines() if line.startswith("| power "))
    assert "15.704 uW" in power and "tt sample 1" in power


def test_a_missing_row_or_a_garbled_line_fails():
    with pytest.raises(SystemExit):
        dr.rows_table(dr.table_rows(TABLE), {"spec": LIMITS["spec"] + [
            {"name": "walk", "about": "walk words", "figure": "walk.walk_ns", "max": 30}]})
    with pytest.raises(SystemExit):
        dr.table_rows(TABLE + "| broken | line |\n")


def test_the_sheet_needs_its_markers(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(TABLE)
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "enc"\nabout = "ENC words"\nfigure = "noise.enc_e"\nmax = 120\n')
    sheet = tmp_path / "sheet.md"
    sheet.write_text("no markers\n")
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "datasheet_rows.py")
    run = subprocess.run([sys.executable, script, str(table), str(limits), str(sheet), "r"])
    assert run.returncode != 0
    sheet.write_text(f"a\n{dr.BEGIN}\n{dr.END}\nb\n")
    run = subprocess.run([sys.executable, script, str(table), str(limits), str(sheet), "r"])
    assert run.returncode == 0 and "| enc " in sheet.read_text() and sheet.read_text().endswith("b\n")
