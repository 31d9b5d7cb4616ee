import re

import numpy as np
import pytest

from andelo import beats, cputime, spice, steps
from andelo.steps import corners, source, windows


class TestWindows:
    def test_known_answer(self):
        assert windows([0.35, 0.6], (0.0, 10e-3), (1e-3, 10e-3)) == [(0.0, 10e-3), (0.351, 0.36), (0.601, 0.61)]

    def test_onsets_in_either_order(self):
        assert windows([0.6, 0.35]) == windows([0.35, 0.6])

    def test_without_power_up(self):
        assert windows([0.35], None, (1e-3, 10e-3)) == [(0.351, 0.36)]

    def test_overlap_fails(self):
        with pytest.raises(ValueError, match="overlap"):
            windows([0.35, 0.355])

    def test_beat_inside_power_up_fails(self):
        with pytest.raises(ValueError, match="overlap"):
            windows([0.005], (0.0, 10e-3))


class TestCorners:
    def test_known_answer(self):
        assert np.allclose(corners([(0.0, 1e-3)], 0.25e-3), [0, 0.25e-3, 0.5e-3, 0.75e-3, 1e-3])

    def test_two_spans_sorted_and_unique(self):
        times = corners([(0.351, 0.352), (0.0, 1e-3)], 0.5e-3)
        assert np.allclose(times, [0, 0.5e-3, 1e-3, 0.351, 0.3515, 0.352])

    def test_spacing_sets_the_count(self):
        assert len(corners([(0.0, 10e-3)], 100e-6)) == 101
        assert len(corners([(0.0, 10e-3)], 200e-6)) == 51

    @pytest.mark.parametrize("span", [(0.01, 0.01), (0.02, 0.01), (-1e-3, 1e-3)])
    def test_bad_spans_fail(self, span):
        with pytest.raises(ValueError, match="forwards"):
            corners([span])

    @pytest.mark.parametrize("spacing", [0.0, -1e-4])
    def test_bad_spacing_fails(self, spacing):
        with pytest.raises(ValueError, match="positive"):
            corners([(0.0, 1e-3)], spacing)


class TestPowerUp:
    def test_turn_on_is_finer(self):
        times = steps.power_up_times((0.0, 1e-3), (0.0, 0.1e-3))
        assert np.allclose(np.diff(times[times <= 0.1e-3]), steps.FINE_SPACING)
        assert np.allclose(np.diff(times[times >= 0.1e-3]), steps.SPACING)
        assert len(times) == 11 + 10 - 1

    def test_include_lists_both_spacings(self):
        text = steps.includes()["steps_power_up.spice"]
        assert "0 to 1 ms every 10 us" in text and "0 to 10 ms every 100 us" in text
        assert "+ 1e-05 0" in text and "+ 0.0011 0" in text and "+ 0.00105 0" not in text


class TestBeats:
    def test_trip_zone_is_finer(self):
        times = steps.beat_times([0.35], (1e-3, 2e-3), (1.2e-3, 1.4e-3))
        assert np.allclose(times, np.unique(np.round(np.concatenate([
            0.351 + 1e-4 * np.arange(11), 0.3512 + steps.TRIP_SPACING * np.arange(11)]), 12)))

    def test_trip_zone_inside_each_window(self):
        start, stop = steps.AFTER_ONSET
        assert start < steps.TRIP[0] < steps.TRIP[1] < stop


class TestTrain:
    def test_same_corners_as_the_beat_include(self):
        text = steps.includes()["steps.spice"]
        times = steps.merged(steps.power_up_times(), steps.corners([steps.SETTLING], steps.SETTLING_SPACING),
                             steps.beat_times(beats.onsets(len(beats.RISES)), trip=steps.EDGES))
        assert text.count("\n+ ") == len(times)
        assert steps.source(times) in text

    def test_trip_and_release_spans(self):
        times = steps.beat_times([0.35], (1e-3, 2e-3), ((1.2e-3, 1.3e-3), (1.6e-3, 1.7e-3)))
        fine = np.concatenate([0.3512 + steps.TRIP_SPACING * np.arange(6), 0.3516 + steps.TRIP_SPACING * np.arange(6)])
        assert np.allclose(times, np.unique(np.round(np.concatenate([0.351 + 1e-4 * np.arange(11), fine]), 12)))
        assert steps.spans_of(None) == []
        assert steps.spans_of((1e-3, 2e-3)) == [(1e-3, 2e-3)]

    def test_quarter_and_edge_includes(self):
        def fine_corners(text):
            values = [float(line.split()[1]) for line in text.splitlines() if line.startswith("+ ")]
            gaps = np.diff([value for value in values if value > 0.3])
            return int(np.sum(np.isclose(gaps, steps.TRIP_SPACING)))
        texts = steps.includes()
        quarter, edges = (fine_corners(texts[name]) for name in ("steps_quarter.spice", "steps.spice"))
        broad = fine_corners(steps.include(steps.labelled(beats.onsets(len(beats.RISES)))))
        assert quarter == 0
        assert 0 < edges < broad
        assert edges == 6 * sum(round((stop - start) / steps.TRIP_SPACING) for start, stop in steps.EDGES)

    def test_largest_beats_trip_early_and_cover_the_kick(self):
        text = steps.includes()["steps_largest.spice"]
        first = beats.onsets(6)[0]
        assert f"+ {first + 0.72e-3:.9g} 0" in text and f"+ {first + 0.72e-3:.9g} 0" not in steps.includes()["steps.spice"]
        assert f"+ {first + 10.1e-3:.9g} 0" not in text and f"+ {first + 10.5e-3:.9g} 0" in text
        assert f"+ {first + 45e-3:.9g} 0" in text and f"+ {first + 45.5e-3:.9g} 0" not in text
        assert f"+ {first + 20e-3:.9g} 0" not in steps.includes()["steps.spice"]

    def test_settling_corners_in_the_detection_includes_only(self):
        texts = steps.includes()
        for name in ("steps.spice", "steps_smallest.spice", "steps_largest.spice", "steps_quarter.spice"):
            assert "+ 0.0105 0" in texts[name] and "+ 0.05 0" in texts[name] and "+ 0.0503 0" not in texts[name]
        assert "+ 0.0105 0" not in texts["steps_power_up.spice"]

    def test_settling_window_must_fit(self):
        with pytest.raises(ValueError, match="settling"):
            steps.labelled([0.03], settling=steps.SETTLING)
        with pytest.raises(ValueError, match="settling"):
            steps.labelled([0.35], settling=(5e-3, 20e-3))

    def test_tbn_full_beats_only(self):
        times = steps.train_times(beats.onsets(6))
        assert times[-1] == pytest.approx(beats.onsets(6)[-1] + steps.AFTER_ONSET[1])


class TestSource:
    def test_starts_at_zero_and_is_zero_volts(self):
        text = source(np.array([1e-3, 2e-3]))
        assert text.splitlines()[:4] == ["Vsteps STEPS 0 PWL(", "+ 0 0", "+ 0.001 0", "+ 0.002 0)"]
        assert "Rsteps STEPS 0 1meg" in text

    def test_empty_fails(self):
        with pytest.raises(ValueError):
            source([])


class TestIncludes:
    def test_committed_includes_are_the_generators(self):
        for name, text in steps.includes().items():
            assert (steps.BENCHES / name).read_text() == text, f"benches/{name}: run python3 -m andelo.steps"

    def test_check_finds_a_stale_include(self, tmp_path, monkeypatch, capsys):
        monkeypatch.setattr(steps, "BENCHES", tmp_path)
        assert steps.main([]) == 0
        assert steps.main(["--check"]) == 0
        (tmp_path / "steps.spice").write_text("* edited by hand\n")
        assert steps.main(["--check"]) == 1
        assert "steps.spice" in capsys.readouterr().err

    def test_beat_include_covers_every_beat(self):
        text = steps.includes()["steps.spice"]
        for onset in beats.onsets(len(beats.RISES)):
            start, stop = onset + steps.AFTER_ONSET[0], onset + steps.AFTER_ONSET[1]
            assert f"+ {start:.9g} 0" in text and f"+ {stop:.9g} 0" in text
            assert f"beat at {onset * 1e3:g} ms" in text

    def test_range_include_has_the_switch(self):
        text = steps.includes()["steps_range.spice"]
        assert f"+ {steps.RANGE_SWITCH + steps.AFTER_SWITCH[1]:.9g} 0" in text
        assert "0.351" not in text

    def test_every_include_ends_with_the_time_line(self):
        for text in steps.includes().values():
            assert text.rstrip().endswith(".control\nrusage totalcputime\n.endc")

    def test_decks_include_them_last(self):
        decks = (("idd.sp", "steps_range.spice", ".endc"), ("startup.sp", "steps_power_up.spice", ".endc"),
                 ("thd.spice", "steps_power_up.spice", ".endc"),
                 ("tb_hi.sp", "steps.spice", ".include beats.spice"), ("tb_lo.sp", "steps.spice", ".include beats.spice"),
                 ("tb200_hi.sp", "steps_smallest.spice", ".include beats.spice"),
                 ("tb8_lo.sp", "steps_largest.spice", ".include beats.spice"), ("amp.sp", "steps_amp.spice", ".endc"),
                 ("tbq_hi.sp", "steps_quarter.spice", ".include beats.spice"),
                 ("tbq_lo.sp", "steps_quarter.spice", ".include beats.spice"))
        for deck, name, before in decks:
            text = (steps.BENCHES / deck).read_text()
            assert f".include {name}" in text, deck
            assert text.index(f".include {name}") > text.index(before), deck
        assert ".include steps" not in (steps.BENCHES / "beats.spice").read_text()


class TestCpuTime:
    def log(self, folder, text, name="run.log"):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("Circuit: * a deck\n" + text)

    def test_sums_per_bench(self, tmp_path):
        self.log(tmp_path / "andelo/spec/tb_hi/tt", "Total elapsed time (seconds) = 100.5 \n")
        self.log(tmp_path / "andelo/spec/tb_hi/ss_hot", "Total elapsed time (seconds) = 40.25 \n")
        self.log(tmp_path / "andelo/spec/mc/tt_1", f"{spice.CPU_LINE} = 7.5\n", "settle.log")
        self.log(tmp_path / "andelo/spec/mc/tt_1", f"{spice.CPU_LINE} = 2.5\n", "mc_point.log")
        table = cputime.summary(tmp_path)
        assert table["andelo/tb_hi"] == [140.75, 0.0, 2, 0]
        assert table["andelo/mc"] == [0.0, 10.0, 2, 0]

    def test_costliest_first_and_total(self, tmp_path):
        self.log(tmp_path / "andelo/spec/bias/tt", "Total elapsed time (seconds) = 6 \n")
        self.log(tmp_path / "andelo/spec/tb_lo/tt", "Total elapsed time (seconds) = 300 \n")
        lines = cputime.report(cputime.summary(tmp_path))
        assert lines[1].startswith("andelo/tb_lo") and lines[2].startswith("andelo/bias")
        assert lines[-1] == "Bench time from the logs: 5.1 core-minutes"

    def test_fault_reruns_are_their_own_rows(self, tmp_path):
        self.log(tmp_path / "andelo/faults/c1_half_plates/spec/bpf/tt", "Total elapsed time (seconds) = 2 \n")
        assert list(cputime.summary(tmp_path)) == ["andelo/bpf under fault c1_half_plates"]

    def test_log_without_time_line_is_counted(self, tmp_path):
        self.log(tmp_path / "andelo/spec/bpf/tt", "No. of Data Rows : 12\n")
        assert cputime.summary(tmp_path)["andelo/bpf"] == [0.0, 0.0, 1, 1]
        assert "without 1 logs that have no time line" in cputime.report(cputime.summary(tmp_path))[-1]

    def test_post_and_command_output_are_not_ngspice_logs(self, tmp_path):
        (tmp_path / "andelo/spec/tb_hi/tt").mkdir(parents=True)
        (tmp_path / "andelo/spec/tb_hi/tt/post.log").write_text("pulses = 6\n")
        with pytest.raises(ValueError, match="no ngspice log"):
            cputime.summary(tmp_path)

    def test_garbled_time_fails(self, tmp_path, capsys):
        self.log(tmp_path / "andelo/spec/tb_hi/tt", "Total elapsed time (seconds) = 1.2.3 \n")
        assert cputime.main([str(tmp_path)]) == 1
        assert "not a number" in capsys.readouterr().err

    def test_missing_folder_fails(self, tmp_path, capsys):
        assert cputime.main([str(tmp_path / "absent")]) == 1
        assert "no such folder" in capsys.readouterr().err


def instance_nodes(words):
    """Nodes of an X line: the words before its parameters, less the name and the subcircuit."""
    plain = [word for word in words if "=" not in word]
    return plain[1:-1]


def netlist_nodes(text):
    """Node names of a netlist's element lines, outside .control blocks and subcircuits."""
    nodes, inside = set(), 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        head = words[0].lower()
        if head in (".control", ".subckt"):
            inside += 1
        elif head in (".endc", ".ends"):
            inside -= 1
        elif not inside and head[0] in "vrci":
            nodes.update(words[1:3])
        elif not inside and head[0] == "x":
            nodes.update(instance_nodes(words))
    return nodes - {"0"}


def subcircuit_inner_nodes(text, name):
    """Nodes of subcircuit `name` that are not its ports."""
    body = text[text.index(f".subckt {name} "):text.index(f".ends {name}")]
    ports = set(body.splitlines()[0].split()[2:])
    nodes = set()
    for line in body.splitlines()[1:]:
        words = line.split()
        if words and words[0][0].lower() == "x":
            nodes.update(instance_nodes(words))
    return nodes - ports - {"0"}


class TestCmpShunts:
    """The cmp bench alters every node's shunt, and at the chain's value."""

    deck = (steps.BENCHES / "cmp.sp").read_text()

    def test_every_node_is_altered(self):
        cells = (steps.BENCHES.parent / "cells" / "cmp.spice").read_text()
        count = len(netlist_nodes(self.deck)) + len(subcircuit_inner_nodes(cells, "cmp"))
        assert re.search(r"(?m)^set nodes = (\d+)$", self.deck)[1] == str(count)

    def test_chain_shunt_is_the_chain_decks(self):
        chain = re.search(r"cshunt=(\S+)", (steps.BENCHES / "channel.spice").read_text().split(".options", 1)[1])[1]
        tried = re.search(r"(?m)^foreach shunt (\S+) (\S+)$", self.deck)
        assert float(tried[1]) == 1e-15
        assert float(tried[2]) == float(chain)

    def test_shunts_are_altered_after_every_reset(self):
        control = self.deck[self.deck.index(".control"):]
        runs = re.split(r"(?m)^\s*tran\b", control)[:-1]
        assert len(runs) == 2
        for before in runs:
            since_reset = before[before.rindex("reset"):]
            assert "alter @{$name}shunt[capacitance] = $shunt" in since_reset
        assert "alterparam" not in control
