import pytest

from bandgap import datasheet

ROWS = {
    "function_corners": [("tt", 0.5993), ("ss_cold", 0.6003), ("ff_hot", 0.5973)],
    "untrimmed": [("tt sample 1", 0.59), ("tt sample 2", 0.61), ("tt sample 3", 0.60)],
}


def write(tmp_path, rows):
    path = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"]
    for name, values in rows.items():
        lines += [f"{name},{where},{value},V,schematic" for where, value in values]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_line_takes_least_tt_and_greatest(tmp_path):
    rows = datasheet.read_values(write(tmp_path, ROWS))
    entry = datasheet.Entry("Output", "corners", "function_corners", "function_corners", "V")
    assert datasheet.line(entry, rows) == "| Output | corners | 0.5973 | 0.5993 | 0.6003 | V | macro, extracted core |"


def test_typical_is_the_median_of_tt_samples(tmp_path):
    rows = datasheet.read_values(write(tmp_path, ROWS))
    entry = datasheet.Entry("Spread", "tt", "untrimmed", "untrimmed", "V")
    assert "| 0.59 | 0.6 | 0.61 |" in datasheet.line(entry, rows)


def test_greatest_over_several_rows(tmp_path):
    rows = datasheet.read_values(write(tmp_path, ROWS))
    entry = datasheet.Entry("Peak", "all", "", "untrimmed function_corners", "V", typical="function_corners")
    assert datasheet.line(entry, rows) == "| Peak | all |  | 0.5993 | 0.61 | V | macro, extracted core |"


def test_missing_row_fails(tmp_path):
    rows = datasheet.read_values(write(tmp_path, ROWS))
    with pytest.raises(datasheet.DatasheetError, match="no values of psrr_1k"):
        datasheet.line(datasheet.Entry("PSRR", "1 kHz", "psrr_1k", "", "dB"), rows)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nuntrimmed,tt sample 1,abc,V,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)
    path.write_text("name,value\nx,1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_table_replaces_only_between_markers(tmp_path):
    page = tmp_path / "datasheet.md"
    page.write_text(f"# Head\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nTail\n")
    datasheet.replace(page, f"{datasheet.BEGIN}\nnew\n{datasheet.END}")
    assert page.read_text() == f"# Head\n\n{datasheet.BEGIN}\nnew\n{datasheet.END}\n\nTail\n"
    page.write_text("no markers\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace(page, "x")
