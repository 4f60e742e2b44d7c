from pathlib import Path

import pytest

from kavth.cell.header import HeaderError, read_thresholds
from kavth.spice import kit

CASES = Path(__file__).parent / "cases"
MISSING_FIELD = CASES / "made_up_header.lib"


def completed(tmp_path, old="", new=""):
    """The made-up header with its missing field put back, and one line changed."""
    text = MISSING_FIELD.read_text()
    text = text.replace("    input_threshold_pct_fall", "    input_threshold_pct_rise : 50.0;\n"
                                                         "    input_threshold_pct_fall")
    assert old in text
    path = tmp_path / "header.lib"
    path.write_text(text.replace(old, new))
    return path


def test_kit_header():
    thresholds = read_thresholds(kit.liberty("tt_025C_1v80"))
    for edge in ("rise", "fall"):
        assert thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert thresholds["slew_derate_from_library"] == 1.0


def test_missing_field():
    with pytest.raises(HeaderError, match="no input_threshold_pct_rise"):
        read_thresholds(MISSING_FIELD)


def test_completed_case_reads(tmp_path):
    assert read_thresholds(completed(tmp_path))["input_threshold_pct_rise"] == 50.0


def test_garbled_value(tmp_path):
    path = completed(tmp_path, "slew_derate_from_library : 1.0000000000",
                     'slew_derate_from_library : "abc"')
    with pytest.raises(HeaderError, match="slew_derate_from_library is not a number"):
        read_thresholds(path)


@pytest.mark.parametrize("old, new", [
    ("slew_upper_threshold_pct_rise : 80.000000000", "slew_upper_threshold_pct_rise : 10.000000000"),
    ("slew_lower_threshold_pct_fall : 20.000000000", "slew_lower_threshold_pct_fall : 90.000000000"),
], ids=["rise", "fall"])
def test_slew_thresholds_out_of_order(old, new, tmp_path):
    with pytest.raises(HeaderError, match="out of order"):
        read_thresholds(completed(tmp_path, old, new))


def test_wrong_kit():
    with pytest.raises(FileNotFoundError, match="nokit"):
        kit.liberty(name="nokit")
