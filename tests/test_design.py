from pathlib import Path

import pytest

from refcells.brokaw import design
from refcells.brokaw.design import DesignError

CASES = Path(__file__).parent / "cases"


def test_committed_table_reads():
    table = design.load()
    assert table.core.emitter_ratio == 8
    assert len(table.ladder.segment_units) == design.BITS
    assert table.string.unit_width == 2.85


@pytest.mark.parametrize("name, text", [
    ("design_garbled.toml", "is garbled"),
    ("design_missing_key.toml", "has no r2_series_units"),
    ("design_four_bits.toml", "must have 5 entries"),
    ("design_wrong_type.toml", "expected int"),
    ("design_zero.toml", "expected a positive number"),
    ("design_nothing_here.toml", "is missing"),
])
def test_bad_tables_fail(name, text):
    with pytest.raises(DesignError, match=text):
        design.load(CASES / name)


def test_unknown_section_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(design.TABLE.read_text() + "\n[extra]\nvalue = 1\n")
    with pytest.raises(DesignError, match="unknown sections"):
        design.load(path)


def test_unknown_segment_kind_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(design.TABLE.read_text().replace('"series", "series", "series"]',
                                                     '"series", "series", "ladder"]'))
    with pytest.raises(DesignError, match="neither series nor parallel"):
        design.load(path)


@pytest.mark.parametrize("old, new, text", [
    ('unit_order = "SBBBARASSBB"', 'unit_order = "SBBBARASSBS"', "places 4 units of 'S'"),
    ('unit_order = "SBBBARASSBB"', 'unit_order = "SBBBARASSBC"', "letters \\['C'\\] that name nothing"),
    ('unit_order = "4403012103044"', 'unit_order = "4403012103043"', "places 3 units of '3'"),
    ('unit_order = "4403012103044"', 'unit_order = "44030121030445"', "letters \\['5'\\]"),
])
def test_bad_orders_fail(tmp_path, old, new, text):
    path = tmp_path / "design.toml"
    source = design.TABLE.read_text()
    assert old in source
    path.write_text(source.replace(old, new))
    with pytest.raises(DesignError, match=text):
        design.load(path)
