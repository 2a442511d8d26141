# ============================================================================
# test_sizing.py    gm/ID tables and the sizing script
# ============================================================================
import csv
import math
from pathlib import Path

import pytest

import size
import tables

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "cgg_per_w", "flicker_1hz_um2"]

# gm/ID falls from 20 to 10 while ID/W rises from 1e-7 to 1e-6 A/um
KNOWN = [
    (0.40, 1e-8, 20.0),
    (0.50, 1e-7, 20.0),
    (0.60, 1e-6, 10.0),
    (0.70, 4e-6, 5.0),
]


def write_table(path, rows, length=2.0):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for vgs, density, gm_id in rows:
            writer.writerow([length, vgs, density, gm_id, 100, 1e-15, 1e-10])
    return path


# ----------------------------------------------------------------------------
# Interpolation with a known answer
# ----------------------------------------------------------------------------

def test_density_known_answer(tmp_path):
    table = size.load_table(write_table(tmp_path / "t.csv", KNOWN))
    assert size.density(table, 2.0, 15.0) == pytest.approx(math.sqrt(1e-7 * 1e-6), rel=1e-3)
    assert size.density(table, 2.0, 10.0) == pytest.approx(1e-6, rel=1e-6)


def test_density_independent_of_row_order(tmp_path):
    forward = size.load_table(write_table(tmp_path / "f.csv", KNOWN))
    backward = size.load_table(write_table(tmp_path / "b.csv", list(reversed(KNOWN))))
    for gm_id in (6.0, 12.0, 19.0):
        assert size.density(forward, 2.0, gm_id) == size.density(backward, 2.0, gm_id)


def test_width_from_current(tmp_path):
    table = {"nfet_01v8": size.load_table(write_table(tmp_path / "t.csv", KNOWN))}
    device = ("m", "nfet_01v8", 2.0, "gmid", 10.0, 2e-6, "test")
    assert size.width_of(device, table) == pytest.approx(2.0)
    halved = ("m", "nfet_01v8", 2.0, "gmid", 10.0, 1e-6, "test")
    assert size.width_of(halved, table) == pytest.approx(1.0)


def test_area_rule():
    device = ("m", "nfet_01v8", 8.0, "area", 2000.0, 1.2e-6, "test")
    assert size.width_of(device, {}) == pytest.approx(250.0)


def test_gm_id_outside_table_fails(tmp_path):
    table = size.load_table(write_table(tmp_path / "t.csv", KNOWN))
    with pytest.raises(ValueError):
        size.density(table, 2.0, 30.0)
    with pytest.raises(ValueError):
        size.density(table, 50.0, 10.0)


def test_length_between_rows(tmp_path):
    path = tmp_path / "t.csv"
    write_table(path, KNOWN, length=1.0)
    with open(path, "a", newline="") as handle:
        writer = csv.writer(handle)
        for vgs, density, gm_id in KNOWN:
            writer.writerow([4.0, vgs, density / 4, gm_id, 100, 1e-15, 1e-10])
    table = size.load_table(path)
    assert size.density(table, 2.0, 10.0) == pytest.approx(0.5e-6, rel=1e-6)

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        size.load_table(tmp_path / "absent.csv")


def test_garbled_table_fails(tmp_path):
    path = write_table(tmp_path / "t.csv", KNOWN)
    path.write_text(path.read_text().replace("1e-07", "one"))
    with pytest.raises(SystemExit):
        size.load_table(path)


def test_table_without_column_fails(tmp_path):
    path = tmp_path / "t.csv"
    path.write_text("l_um,vgs,gm_id\n2,0.5,20\n")
    with pytest.raises(SystemExit):
        size.load_table(path)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "t.csv"
    path.write_text(",".join(COLUMNS) + "\n")
    with pytest.raises(SystemExit):
        size.load_table(path)


def test_garbled_simulator_line_fails():
    with pytest.raises(ValueError):
        tables.parse("tablerow 1 0.5 1e-7 20\n")
    with pytest.raises(ValueError):
        tables.parse("tablenoise 1e-10\n")
    with pytest.raises(ValueError):
        tables.parse("nothing here\n")


def test_simulator_lines_pair_up():
    rows = tables.parse("tablerow 1 0.5 1e-7 20 100 1e-15\ntablenoise 3e-10\n")
    assert rows == [[1.0, 0.5, 1e-7, 20.0, 100.0, 1e-15, 3e-10]]


def test_unknown_kit_fails():
    with pytest.raises(SystemExit):
        tables.library_path("nokit", "/opt/pdk")

# ----------------------------------------------------------------------------
# The kit's own tables
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_built_tables_are_physical(device):
    path = ROOT / "build" / "tables" / f"{device}.csv"
    table = size.load_table(path)
    for length, rows in table.items():
        side = size.strong_side(rows)
        assert 20 < side[0]["gm_id"] < 45, (length, side[0]["gm_id"])
        assert side[-1]["gm_id"] < 12
    long_rows = table[8.0]
    moderate = [row for row in long_rows if 8 < row["gm_id"] < 20]
    assert moderate and all(1e-11 < row["flicker_1hz_um2"] < 1e-8 for row in moderate)


def test_committed_sizes_name_their_generator():
    text = (ROOT / "cells" / "wb_sizes.spice").read_text()
    assert "Generated by sizing/size.py" in text.splitlines()[3]
