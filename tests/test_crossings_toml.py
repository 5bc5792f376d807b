import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings_toml  # noqa: E402


def test_cold_wcs_crossing():
    text = crossings_toml.corner("ff_132_cold_wcs")
    assert 'process = "ff"' in text
    assert "vdd = 1.32" in text
    assert "temp = -30" in text
    assert 'res = "wcs"' in text and 'cap = "wcs"' in text and 'hbt = "wcs"' in text


def test_typical_passives_add_no_corner_keys():
    text = crossings_toml.corner("tt_108_hot_typ")
    assert "vdd = 1.08" in text and "temp = 70" in text
    assert "res =" not in text


@pytest.mark.parametrize("name", ["ff_132_cold", "xx_120_cold_typ", "tt_140_cold_typ",
                                  "tt_120_warm_typ", "tt_120_cold_low", "tt_abc_cold_typ"])
def test_garbled_names_fail(name):
    with pytest.raises(ValueError):
        crossings_toml.corner(name)


def test_no_crossing_fails():
    script = Path(__file__).resolve().parents[1] / "scripts" / "crossings_toml.py"
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True)
    assert result.returncode != 0
