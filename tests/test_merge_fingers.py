import importlib.util
from pathlib import Path

import pytest

HERE = Path(__file__).parent
spec = importlib.util.spec_from_file_location("merge_fingers", HERE.parent / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def merged_lines():
    return merge_fingers.merge((HERE / "cases" / "fingers.spice").read_text().splitlines())


def test_parallel_fingers_become_one_instance():
    lines = merged_lines()
    pair = [line for line in lines if line.startswith("X0 ")]
    assert len(pair) == 1
    fields = dict(field.split("=") for field in pair[0].split()[6:])
    # the second finger is drawn the other way round: its source is on a, so
    # a carries 0.6 + 0.9 um2 and t carries 0.3 + 0.3 um2
    assert fields == {"ad": "0.75", "as": "0.3", "pd": "4.25", "ps": "1.7",
                      "w": "3", "l": "0.15", "m": "2", "mult": "2"}
    assert not any(line.startswith("X1 ") for line in lines)


def test_other_length_stays_apart():
    lines = merged_lines()
    assert any(line.startswith("X2 ") and line.endswith(" m=1 mult=1") for line in lines)


def test_device_on_one_net_is_dropped_and_others_kept():
    lines = merged_lines()
    assert not any(line.startswith("X3 ") for line in lines)
    assert "X4 a b vss sky130_fd_pr__res_high_po_2p85 l=4" in lines
    assert "C0 a vss 1.5f" in lines
    assert lines[-1] == ".ends pair"


def test_device_with_multiplier_raises():
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt x a", "X0 a a b b sky130_fd_pr__nfet_01v8 w=1 l=1 m=2", ".ends"])


def test_device_with_mult_raises():
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt x a", "X0 a a b b sky130_fd_pr__nfet_01v8 w=1 l=1 mult=2", ".ends"])


def test_missing_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
