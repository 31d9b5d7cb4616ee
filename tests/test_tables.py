import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import tables  # noqa: E402

CASES = Path(__file__).parent / "cases" / "tables"


def make(values="values.csv"):
    corners, rows = tables.load_rows(CASES / "limits.toml")
    tables.read_values(CASES / values, rows)
    return corners, rows, tables.read_pending(CASES / "pending")


def readme_rows():
    corners, rows, pending = make()
    lines = tables.readme_table(corners, rows, pending)
    # the last column, the netlist, is left out so that margin and status stay last
    return {line.split(" | ")[0].lstrip("| ").split(" ")[0]: line.strip("|").split(" | ")[:-1] for line in lines[2:]}


def test_readme_rows_name_their_netlist():
    corners, rows, pending = make()
    lines = tables.readme_table(corners, rows, pending)
    assert lines[0].endswith("| status | netlist |")
    assert all(line.count("|") == lines[0].count("|") for line in lines)


def test_margin_at_worst_corner_in_both_orders():
    table = readme_rows()
    # gain_hi: ss_cold is 8 above its lower limit, tt 28.2 below its upper one
    assert table["gain_hi"][-2] == "8 (ss_cold)"
    # noise: tt, the first corner, is the worse
    assert table["noise"][-2] == "11 (tt)"


def test_exact_row_over_its_limit():
    table = readme_rows()
    assert table["det_pulses"][2:4] == ["6", "12"]
    assert table["det_pulses"][-2] == "-6 (ss_cold)"
    assert table["det_pulses"][-1].strip() == "missed at ss_cold"


def test_single_corner_row():
    table = readme_rows()
    assert table["idd_hi"][2:4] == ["0.857", ""]
    assert table["idd_hi"][-2] == "1.143"
    assert table["idd_hi"][-1].strip() == "met"


def test_row_without_values_is_not_measured():
    table = readme_rows()
    assert table["model_gain"][2:5] == ["not measured"] * 3
    assert table["model_gain"][-1].strip() == "not measured, pending"
    assert "0" not in table["model_gain"][2:5]


def test_datasheet_agrees_with_readme():
    corners, rows, pending = make()
    readme = "\n".join(tables.readme_table(corners, rows, pending))
    datasheet = tables.datasheet_tables(corners, rows, pending)
    assert "| gain_hi (V/V) | 178 | 8 | schematic |" in datasheet
    assert "| det_pulses | 12 | -6 | extracted |" in datasheet
    assert "| model_gain (dB) | not measured | | |" in datasheet
    assert "8 (ss_cold)" in readme and "| gain_hi (V/V) | midband gain at 120 Hz | 170 to 230 | 8 (ss_cold) | met |" in datasheet
    assert "### ss_cold: mos_ss, 2.7 V, 0 C, wcs passives" in datasheet


@pytest.mark.parametrize("name, words", [
    ("absent.csv", "no such file"),
    ("garbled_value.csv", "not a number"),
    ("garbled_header.csv", "header"),
    ("short_line.csv", "fields"),
    ("unknown_row.csv", "not in the limits"),
    ("wrong_unit.csv", "unit"),
])
def test_bad_values_fail(name, words):
    with pytest.raises(tables.TableError, match=words):
        make(name)


def test_command_fails_on_missing_values(capsys):
    assert tables.main([str(CASES / "absent.csv"), "--run", "a test", "--config", str(CASES / "limits.toml"),
                        "--pending", str(CASES / "pending")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_update_replaces_only_the_generated_block(tmp_path):
    readme = tmp_path / "README.md"
    shutil.copy(CASES / "document.md", readme)
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text((CASES / "document.md").read_text().replace("results", "characteristics"))
    assert tables.main([str(CASES / "values.csv"), "--run", "a test run", "--config", str(CASES / "limits.toml"),
                        "--pending", str(CASES / "pending"), "--update", "--readme", str(readme),
                        "--datasheet", str(datasheet)]) == 0
    text = readme.read_text()
    assert "old table" not in text
    assert text.startswith("# Title\n\nText before.") and text.endswith("Text after.\n")
    assert "Figures of a test run." in text and "| gain_hi (V/V) | 170 to 230 | 201.8 | 178 |" in text
    assert "### tt" in datasheet.read_text()


def test_update_needs_its_markers(tmp_path, capsys):
    bare = tmp_path / "README.md"
    bare.write_text("# Title\n")
    assert tables.main([str(CASES / "values.csv"), "--run", "a test run", "--config", str(CASES / "limits.toml"),
                        "--pending", str(CASES / "pending"), "--update", "--readme", str(bare),
                        "--datasheet", str(bare)]) == 1
    assert "needs exactly one line" in capsys.readouterr().err


def test_run_must_be_named(capsys):
    assert tables.main([str(CASES / "values.csv"), "--run", " ", "--config", str(CASES / "limits.toml"),
                        "--pending", str(CASES / "pending")]) == 1
    assert "must name the run" in capsys.readouterr().err


def test_samples_and_statistics():
    table = readme_rows()
    assert table["thr_spread"][2] == "11.07 (sigma of 3 samples)"
    assert table["thr_spread"][-2] == "8.93"
    # the worst of three samples, one of which missed
    assert table["mc_confirm"][2] == "0 (worst of 3 samples, 0 to 1)"
    assert table["mc_confirm"][-1].strip() == "missed at tt"


def test_netlist_names_the_extracted_core():
    corners, rows, pending = make()
    datasheet = tables.datasheet_tables(corners, rows, pending)
    assert "| gain_hi (V/V) | 201.8 | 28.2 | schematic, bpf_core extracted |" in datasheet
    assert "| gain_hi (V/V) | 178 | 8 | schematic |" in datasheet
