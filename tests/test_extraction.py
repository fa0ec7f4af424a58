from pathlib import Path

import pytest

from leewayring import extraction

CASE = Path(__file__).parent / "cases" / "ring_loads.spice"


def loads(text=None):
    lines = (text if text is not None else CASE.read_text()).splitlines()
    return extraction.node_loads(lines, extraction.RING_NODES)


def test_coupling_counts_on_both_nets():
    result = loads()
    assert result["s1p"]["wiring_ff"] == pytest.approx(10.0)
    assert result["s1n"]["wiring_ff"] == pytest.approx(10.0)
    assert result["s4p"]["wiring_ff"] == pytest.approx(10.0)
    assert result["s3n"]["wiring_ff"] == pytest.approx(16.5)


def test_drain_and_source_sizes_land_on_their_nets():
    result = loads()
    # two fingers drawn either way round put 1.2 um2 each on s1n; a gate adds nothing
    assert result["s1n"]["drain_um2"] == pytest.approx(2.4)
    assert result["s1n"]["perimeter_um"] == pytest.approx(13.6)
    assert result["s1p"]["drain_um2"] == pytest.approx(2.4)
    # s2p is the source of a PMOS, s2n its drain
    assert result["s2p"]["drain_um2"] == pytest.approx(2.4)
    assert result["s2n"]["perimeter_um"] == pytest.approx(13.6)
    assert result["s4n"]["drain_um2"] == pytest.approx(2.6)


def test_mismatch_is_taken_over_the_smaller_in_either_order():
    result = extraction.stage_mismatches(loads())
    assert result[1] == {"wiring_ff": 0, "drain_um2": 0, "perimeter_um": 0}
    assert result[2]["wiring_ff"] == pytest.approx(10.0)
    assert result[3]["wiring_ff"] == pytest.approx(10.0)
    assert result[4]["wiring_ff"] == pytest.approx(0.0)
    assert result[4]["drain_um2"] == pytest.approx(100 * 0.2 / 2.4)
    assert result[4]["perimeter_um"] == pytest.approx(100 * 1.0 / 13.6)


def test_main_fails_on_uneven_stage(tmp_path, capsys):
    assert extraction.main(["extraction", str(CASE)]) == 1
    out = capsys.readouterr().out
    assert "stage 2: p and n differ by 10.0 %" in out
    assert "s3n" in out


def test_main_passes_on_even_ring(tmp_path, capsys):
    lines = [line for line in CASE.read_text().splitlines()
             if not line.startswith(("Cw3 ", "Cw6 ", "X8 "))]
    lines += ["Cw3 s2p vss 1e-14", "Cw6 s3n vss 1e-14",
              "X8 s4n s3p t4 vss sky130_fd_pr__nfet_01v8 ad=2.4 pd=13.6 as=0.6 ps=3.4 w=3 l=0.15"]
    even = tmp_path / "even.spice"
    even.write_text("\n".join(lines) + "\n")
    assert extraction.main(["extraction", str(even)]) == 0
    assert "over" not in capsys.readouterr().out


def test_missing_ring_node_raises():
    text = "\n".join(line for line in CASE.read_text().splitlines()
                     if " s4n " not in line and not line.endswith(" s4n"))
    with pytest.raises(ValueError, match="s4n"):
        loads(text)


@pytest.mark.parametrize("line, message", [
    ("Cw99 s1p vss 1.5x", "not a number"),
    ("Cw99 s1p vss", "fields"),
    ("Cw99 s1p vss -1e-15", "not a size"),
    ("X99 s1p g t vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 w=3 l=0.15", "without as ps"),
])
def test_garbled_line_raises(line, message):
    with pytest.raises(ValueError, match=message):
        loads(CASE.read_text() + line + "\n")


def test_missing_file_fails(tmp_path, capsys):
    assert extraction.main(["extraction", str(tmp_path / "none.spice")]) == 1
