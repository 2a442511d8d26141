# ============================================================================
# test_datasheet_tables.py    datasheet tables against known run tables
# ============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_tables as tables


def pairs_from(tmp_path, text):
    table = tmp_path / "table.md"
    table.write_text(text)
    return tables.rows_with_figures(CASES / "datasheet_config.toml", table)


def test_rows_take_their_own_figures(tmp_path):
    text = tables.characteristics(pairs_from(tmp_path, (CASES / "datasheet_table.md").read_text()), "run A")
    assert "from run A" in text
    supply = text.index("``supply_current``")
    unpowered = text.index("``ok_unpowered (stretch)``")
    assert "23.322 uA" in text[supply:unpowered]
    assert "0.0093 V (0.0005 to 0.0093)" in text[unpowered:]
    assert "extracted layout" in text[unpowered:] and "extracted layout" in text[supply:unpowered]


def test_rows_in_the_other_order_fail(tmp_path):
    lines = (CASES / "datasheet_table.md").read_text().splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]]) + "\n"
    with pytest.raises(tables.TableError, match="does not match"):
        pairs_from(tmp_path, swapped)


def test_missing_row_fails(tmp_path):
    lines = (CASES / "datasheet_table.md").read_text().splitlines()
    with pytest.raises(tables.TableError, match="2 rows in the configuration, 1"):
        pairs_from(tmp_path, "\n".join(lines[:3]) + "\n")


def test_garbled_line_fails(tmp_path):
    text = (CASES / "datasheet_table.md").read_text().replace(" | tt_027C_1v80 | ", " tt_027C_1v80 ")
    with pytest.raises(tables.TableError, match="cannot read the line"):
        pairs_from(tmp_path, text)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        tables.rows_with_figures(CASES / "datasheet_config.toml", tmp_path / "table.md")


def test_unknown_status_fails():
    with pytest.raises(tables.TableError, match="status"):
        tables.status_word("passed")


def test_model_figures_are_read(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt_027C_1v80"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_model.log", folder / "command.log")
    figures = tables.printed_figures(folder / "command.log")
    assert figures == {"gain_vv": 31.9736, "gain_error_pct": 0.0101997, "offset_uv": -1.21757}


def test_model_figure_missing_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt_027C_1v80"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_model.log", folder / "command.log")
    with pytest.raises(tables.TableError, match="printed no pole1_khz"):
        tables.model_table(tmp_path, ["tt_027C_1v80"], "run A")


def test_model_corner_missing_fails(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        tables.model_table(tmp_path, ["ss_000C_1v62"], "run A")
