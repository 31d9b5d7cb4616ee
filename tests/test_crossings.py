import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

BY_NAME = {c.name: c for c in crossings.CROSSINGS}

LOG = """
Circuit: * crossing ss_cold_3v3
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
f_lo_hz             =  6.463180e+01
gain = 4.98765e+00
trip_mv = 0.735001
det_max = 1.2
det_max = 3.3
vn_filter_uvrms = failed, the chain is quieter than the stage
Error: no such vector dyn_error_mv
"""


class TestParse:
    def test_known_lines(self):
        figures = crossings.parse_figures(LOG)
        assert figures["f_lo_hz"] == pytest.approx(64.6318)
        assert figures["gain"] == pytest.approx(4.98765)
        assert figures["trip_mv"] == pytest.approx(0.735001)

    def test_later_value_wins(self):
        assert crossings.parse_figures(LOG)["det_max"] == 3.3
        assert crossings.parse_figures("x = 3.3\nx = 1.2\n")["x"] == 1.2

    def test_text_is_no_figure(self):
        figures = crossings.parse_figures(LOG)
        assert "vn_filter_uvrms" not in figures
        assert "dyn_error_mv" not in figures

    def test_garbled_log_gives_nothing(self):
        assert crossings.parse_figures("\x00\x7f garbage == ==\n= 3\nname = 1.2.3\n") == {}


class TestProblems:
    def test_clean_run(self):
        assert crossings.run_problem("", 0, {"f_lo_hz": 70.0}, ["f_lo_hz"]) is None

    def test_exit_code(self):
        assert "exit 1" in crossings.run_problem("", 1, {"f_lo_hz": 70.0}, ["f_lo_hz"])

    def test_timestep_too_small(self):
        log = "doAnalyses: TRAN:  Timestep too small; time = 0.0832, timestep = 1.25e-17: trouble with node \"vref\"\n"
        assert crossings.run_problem(log, 0, {"f_lo_hz": 70.0}, ["f_lo_hz"]) == "stops at 0.0832 s"

    def test_missing_figure(self):
        assert crossings.run_problem("", 0, {"f_lo_hz": 70.0}, ["f_lo_hz", "f_hi_hz"]) == "no figure: f_hi_hz"

    def test_garbled_log_fails(self):
        log = "\x00\x7f garbage\n"
        assert crossings.run_problem(log, 0, crossings.parse_figures(log), ["gain"]) == "no figure: gain"


class TestHeader:
    @pytest.mark.parametrize("temp, ibias", [(0, 18.20e-9), (27, 20.0e-9), (70, 22.87e-9)])
    def test_ptat_bias(self, temp, ibias):
        assert crossings.Crossing("x", "mos_tt", "typ", 3.0, temp).ibias == pytest.approx(ibias, rel=1e-3)

    def test_passives_against_transistors(self):
        slow = BY_NAME["ss_cold_bcs"].header()
        fast = BY_NAME["ff_hot_wcs"].header()
        assert "cornerMOShv.lib mos_ss" in slow and "res_bcs" in slow and "cap_bcs" in slow
        assert "cornerMOShv.lib mos_ff" in fast and "res_wcs" in fast and "cap_wcs" in fast
        assert ".param vdd=2.7" in slow and ".temp 0" in slow
        assert ".param vdd=3.3" in fast and ".temp 70" in fast

    def test_crossings_are_not_the_locked_corners(self):
        locked = {("mos_ss", "wcs", 2.7, 0), ("mos_ss", "wcs", 2.7, 70), ("mos_ff", "bcs", 3.3, 70)}
        for c in crossings.CROSSINGS:
            assert (c.mos, c.passives, c.vdd, c.temp) not in locked


class TestDeck:
    DECK = """title line
.lib $PDK_ROOT/models/cornerMOShv.lib mos_tt
.include ../cells/units.spice
.param vdd=3.0 ibias=20n dth=0.014 rsrc=20k
.param range=1 vin_pk=0 ramp=0
.param itail={0.75*ibias}
VDD VDD 0 {vdd}
"""

    def test_rewrite(self, tmp_path):
        body = crossings.deck_body(self.DECK, tmp_path / "benches")
        assert "title line" not in body
        assert ".lib" not in body
        assert "vdd=3.0" not in body and "ibias=20n" not in body
        assert ".param range=1 vin_pk=0 ramp=0" in body
        assert ".param itail={0.75*ibias}" in body
        assert f".include {(tmp_path / 'cells' / 'units.spice').resolve()}" in body
        assert "VDD VDD 0 {vdd}" in body


class TestTable:
    def results(self, first, second):
        return {("bpf", "ss_cold_3v3"): ({"f_lo_hz": first, "f_hi_hz": 200.0}, None),
                ("bpf", "ff_hot_2v7"): ({"f_lo_hz": second, "f_hi_hz": 200.0}, None)}

    @pytest.mark.parametrize("first, second, missed", [(50.0, 70.0, "ss_cold_3v3"), (70.0, 90.0, "ff_hot_2v7")])
    def test_names_the_missed_crossing(self, first, second, missed):
        text, failed = crossings.table(self.results(first, second), [BY_NAME["ss_cold_3v3"], BY_NAME["ff_hot_2v7"]])
        row = next(line for line in text.splitlines() if "| f_lo_hz |" in line)
        assert failed
        assert row.endswith(f"| 55 to 85 | no: {missed} |")

    def test_all_met(self):
        text, failed = crossings.table(self.results(60.0, 80.0), [BY_NAME["ss_cold_3v3"], BY_NAME["ff_hot_2v7"]])
        assert not failed
        assert "| f_lo_hz | 60 | 80 | 55 to 85 | yes |" in text

    def test_stopped_run_is_never_met(self):
        results = self.results(60.0, 80.0)
        results[("bpf", "ff_hot_2v7")] = ({"f_lo_hz": 80.0}, "stops at 0.1 s")
        text, failed = crossings.table(results, [BY_NAME["ss_cold_3v3"], BY_NAME["ff_hot_2v7"]])
        assert failed
        assert "| f_lo_hz | 60 | (80) | 55 to 85 | no: ff_hot_2v7 |" in text

    def test_hysteresis_window_both_ends(self):
        assert crossings.judge(5.0, (5.0, 9.0)) and crossings.judge(9.0, (5.0, 9.0))
        assert not crossings.judge(4.99, (5.0, 9.0)) and not crossings.judge(9.01, (5.0, 9.0))
        with pytest.raises(ValueError):
            crossings.judge(float("nan"), (5.0, 9.0))


class TestCollect:
    def collect(self, tmp_path):
        return crossings.run_one("bpf", BY_NAME["ss_cold_bcs"], tmp_path, simulate=False)

    def test_missing_run(self, tmp_path):
        assert self.collect(tmp_path)[3] == "not run"

    def test_unfinished_run(self, tmp_path):
        folder = tmp_path / "bpf" / "ss_cold_bcs"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("f_lo_hz = 70\n")
        assert self.collect(tmp_path)[2:] == ({"f_lo_hz": 70.0}, "unfinished")

    def test_finished_run(self, tmp_path):
        folder = tmp_path / "bpf" / "ss_cold_bcs"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("f_lo_hz = 70\nf_hi_hz = 200\n")
        (folder / "exit").write_text("0\n")
        assert self.collect(tmp_path)[2:] == ({"f_lo_hz": 70.0, "f_hi_hz": 200.0}, None)
        (folder / "run.log").write_text("f_lo_hz = 70\n")
        assert self.collect(tmp_path)[3] == "no figure: f_hi_hz"
