from andelo.spice import SMALL_SIGNAL


def options(line):
    assert line.startswith(".options ")
    return dict(item.split("=") if "=" in item else (item, "") for item in line.split()[1:])


class TestSmallSignalOptions:
    def test_pivot_threshold_and_shunts(self):
        found = options(SMALL_SIGNAL)
        assert float(found["pivrel"]) == 1e-2
        assert float(found["gshunt"]) == 1e-14 and float(found["rshunt"]) == 1e14

    def test_no_klu_and_no_node_capacitors(self):
        found = options(SMALL_SIGNAL)
        assert "klu" not in found and "cshunt" not in found
        assert "reltol" not in found
