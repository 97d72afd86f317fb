import pytest

from tsense import buffer_loads
from tsense.spice import SpiceError


def margins(values):
    """values maps load to (vb, vptat) margins, the same at every corner but fast_hot, which is 5 deg lower."""
    found = {}
    for corner in buffer_loads.CORNERS:
        for load, (vb, vptat) in values.items():
            shift = 5.0 if corner == "fast_hot" else 0.0
            found[(corner, load, "vb")] = (vb - shift, 2e6)
            found[(corner, load, "vptat")] = (vptat - shift, 2e6)
    return found


def test_range_ends_at_the_first_failing_load():
    found = margins({"0.5p": (90, 91), "1p": (85, 86), "2p": (75, 70), "3p": (66, 64), "4p": (70, 70)})
    assert buffer_loads.stable_range(found) == ("0.5p", "2p")


def test_either_buffer_limits_the_range():
    found = margins({"0.5p": (90, 91), "1p": (85, 86), "2p": (75, 76), "3p": (70, 64.9), "4p": (66, 62)})
    assert buffer_loads.stable_range(found) == ("0.5p", "2p")
    found = margins({"0.5p": (90, 91), "1p": (85, 86), "2p": (75, 76), "3p": (64.9, 70), "4p": (62, 66)})
    assert buffer_loads.stable_range(found) == ("0.5p", "2p")


def test_whole_range_and_none():
    assert buffer_loads.stable_range(margins({load: (80, 80) for load in buffer_loads.LOADS})) == ("0.5p", "4p")
    assert buffer_loads.stable_range(margins({load: (60, 50) for load in buffer_loads.LOADS})) is None


def test_loads_are_taken_in_size_order():
    found = margins({"0.5p": (90, 91), "1p": (85, 86), "2p": (75, 76), "3p": (50, 50), "4p": (50, 50)})
    assert buffer_loads.stable_range(found, loads=["4p", "0.5p", "2p", "1p", "3p"]) == ("0.5p", "2p")


def test_garbled_load_fails():
    with pytest.raises(SpiceError):
        buffer_loads.farads("2n")


def test_missing_run_fails(tmp_path):
    with pytest.raises(SpiceError):
        buffer_loads.margins(tmp_path)
