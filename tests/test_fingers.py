import pytest

from waltz.fingers import main, merge_lines, parse_value

FINGERS = [
    ".subckt sw a b on gnd",
    "X0 a on b gnd sg13_lv_nmos ad=0.4p pd=2u as=0.6p ps=3u w=2u l=0.13u pre_layout=0",
    # drawn the other way round: its source area is the group's drain area
    "X1 b on a gnd sg13_lv_nmos ad=0.6p pd=3u as=0.4p ps=2u w=2u l=0.13u pre_layout=0",
    "X2 a on b gnd sg13_lv_nmos ad=0.4p pd=2u as=0.6p ps=3u w=2u l=0.25u pre_layout=0",
    "Cw0 a gnd 1.5e-15",
    ".ends sw",
]


def device(lines, name):
    words = next(line for line in lines if line.split()[0] == name).split()
    return words[1:6], dict(word.split("=") for word in words[6:])


def test_fingers_merge_and_keep_their_sums():
    lines = merge_lines(FINGERS)
    nets, params = device(lines, "X0")
    assert nets == ["a", "on", "b", "gnd", "sg13_lv_nmos"]
    assert params["ng"] == "2"
    assert parse_value(params["w"]) == pytest.approx(4e-6)
    assert parse_value(params["as"]) == pytest.approx(1.2e-12)
    assert parse_value(params["ad"]) == pytest.approx(0.8e-12)
    assert parse_value(params["ps"]) == pytest.approx(6e-6)
    assert params["pre_layout"] == "0"
    # another length is another device; other lines stay in place
    assert device(lines, "X2")[1]["ng"] == "1"
    assert lines[0] == FINGERS[0] and "Cw0 a gnd 1.5e-15" in lines and lines[-1] == ".ends sw"
    assert not any(line.startswith("X1 ") for line in lines)


def test_zero_source_area_is_kept_small():
    lines = merge_lines(["X0 t g t gnd sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=1u l=0.25u"])
    assert 0 < parse_value(device(lines, "X0")[1]["as"]) < 1e-20


def test_garbled_device_fails():
    with pytest.raises(ValueError, match="without l"):
        merge_lines(["X0 a g b gnd sg13_lv_nmos w=1u"])
    with pytest.raises(ValueError, match="not a SPICE number"):
        merge_lines(["X0 a g b gnd sg13_lv_nmos w=1q l=0.13u"])
    with pytest.raises(ValueError, match="already has ng"):
        merge_lines(["X0 a g b gnd sg13_lv_nmos w=1u l=0.13u ng=2"])


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        main(["fingers", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(SystemExit, match="no subcircuit"):
        main(["fingers", str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")])
