import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import merge  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def netlist(*body):
    return "\n".join([".subckt cell a b c vss vdd", *body, ".ends"]) + "\n"


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def params(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_fingers_with_source_and_drain_swapped_become_one_with_their_areas():
    text = netlist(
        f"X0 a c b vss {NFET} ad=0.3 pd=2.6 as=0.5 ps=4.0 w=1 l=0.15",
        f"X1 b c a vss {NFET} ad=0.5 pd=4.0 as=0.2 ps=2.0 w=1 l=0.15",
    )
    merged, before, after = merge.merge(text)
    (line,) = devices(merged)
    assert (before, after) == (2, 1)
    assert line.split()[1:5] == ["a", "c", "b", "vss"]
    got = params(line)
    assert got["m"] == "2"
    # a: 0.3 + 0.2 over two fingers; b: 0.5 + 0.5
    assert float(got["ad"]) == pytest.approx(0.25)
    assert float(got["as"]) == pytest.approx(0.5)
    assert float(got["pd"]) == pytest.approx(2.3)
    assert float(got["ps"]) == pytest.approx(4.0)


def test_an_area_on_one_finger_only_is_kept_whole():
    # Magic puts a net's whole junction on one finger and none on the others
    text = netlist(
        f"X0 a c b vss {NFET} ad=0.9 pd=6 as=0 ps=0 w=1 l=0.5",
        f"X1 a c b vss {NFET} ad=0 pd=0 as=0.6 ps=3 w=1 l=0.5",
        f"X2 a c b vss {NFET} ad=0 pd=0 as=0 ps=0 w=1 l=0.5",
    )
    (line,) = devices(merge.merge(text)[0])
    got = params(line)
    assert got["m"] == "3"
    assert 3 * float(got["ad"]) == pytest.approx(0.9)
    assert 3 * float(got["as"]) == pytest.approx(0.6)


def test_unequal_sizes_gates_or_bodies_stay_apart():
    text = netlist(
        f"X0 a c b vss {NFET} ad=0 pd=0 as=0 ps=0 w=1 l=0.15",
        f"X1 a c b vss {NFET} ad=0 pd=0 as=0 ps=0 w=2 l=0.15",
        f"X2 a vdd b vss {NFET} ad=0 pd=0 as=0 ps=0 w=1 l=0.15",
        f"X3 a c b vdd {PFET} ad=0 pd=0 as=0 ps=0 w=1 l=0.15",
        f"X4 a c b vss {NFET} ad=0 pd=0 as=0 ps=0 w=1 l=0.3",
    )
    merged, before, after = merge.merge(text)
    assert (before, after) == (5, 5)


def test_an_instance_with_m_counts_as_its_fingers():
    text = netlist(
        f"X0 a c b vss {NFET} ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15 m=2",
        f"X1 a c b vss {NFET} ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15",
    )
    (line,) = devices(merge.merge(text)[0])
    got = params(line)
    assert got["m"] == "3"
    assert float(got["ad"]) == pytest.approx(0.2)


def test_mim_units_merge_only_with_the_same_plates_in_order():
    text = netlist(
        f"X0 a b {MIM} l=11.03 w=11.03",
        f"X1 a b {MIM} l=11.03 w=11.03",
        f"X2 b a {MIM} l=11.03 w=11.03",
    )
    lines = devices(merge.merge(text)[0])
    assert len(lines) == 2
    assert lines[0].split()[1:3] == ["a", "b"] and params(lines[0])["m"] == "2"
    assert lines[1].split()[1:3] == ["b", "a"] and params(lines[1])["m"] == "1"


def test_wiring_capacitors_and_continuations_pass():
    text = ".subckt cell a b\n+ c vss\nC0 a b 1.5f\nC1 a vss 0.2p\n.ends\n"
    merged, before, after = merge.merge(text)
    assert ".subckt cell a b c vss" in merged
    assert "C0 a b 1.5f" in merged and "C1 a vss 0.2p" in merged
    assert (before, after) == (0, 0)


def test_a_garbled_device_fails():
    with pytest.raises(merge.NetlistError):
        merge.merge(netlist(f"X0 a c vss {NFET} w=1 l=0.15"))
    with pytest.raises(merge.NetlistError):
        merge.merge(netlist(f"X0 a c b vss {NFET} ad=x w=1 l=0.15"))
    with pytest.raises(merge.NetlistError):
        merge.merge(netlist(f"X0 a c b vss {NFET} w=1 l=0.15 stray"))


def test_a_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge.main(["merge.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge.main(["merge.py", str(empty), str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()
