from pathlib import Path

import pytest

from waltz.runlog import read_labelled, read_tagged

# the end of band 0 in a tune run at tt
BAND0_TAIL = Path(__file__).parent / "cases" / "tune_band0_tail.log"


def write(path, *lines):
    path.write_text("\n".join(("Doing analysis at TEMP = 27",) + lines) + "\n")
    return path


def test_labelled_rows_of_a_bench_log():
    assert read_labelled(BAND0_TAIL, "lv_gate_v", 1) == [("varactor_band0", (1.61997,)), ("bank_band0", (0.872446,))]


def test_tagged_rows_of_a_bench_log():
    rows = read_tagged(BAND0_TAIL, {"tune_point": 7, "tune_missing": 2})
    assert rows == [("tune_point", (0.0, 1.2, 2.97784e10, 0.421067, 0.420984, -0.00964808, 1.96293))]


def test_labels_kept_in_log_order(tmp_path):
    log = write(tmp_path / "run.log", "lv_gate_v b 1.2 3", "tune_point 1", "lv_gate_v 7 0 -4e-3")
    assert read_labelled(log, "lv_gate_v", 2) == [("b", (1.2, 3.0)), ("7", (0.0, -0.004))]


@pytest.mark.parametrize("line, message", [
    ("lv_gate_v", "has no label"),
    ("lv_gate_v a", "has 0 values, expected 1"),
    ("lv_gate_v 1.2", "has 0 values, expected 1"),
    ("lv_gate_v a 1.2 3", "has 2 values, expected 1"),
    ("lv_gate_v a b", "not a number"),
    ("lv_gate_v a nan", "not finite"),
    ("lv_gate_v a -inf", "not finite"),
])
def test_garbled_labelled_line_fails(tmp_path, line, message):
    log = write(tmp_path / "run.log", "lv_gate_v good 1.0", line)
    with pytest.raises(ValueError, match=f"run.log:3: lv_gate_v .*{message}"):
        read_labelled(log, "lv_gate_v", 1)


def test_label_is_not_read_as_a_value(tmp_path):
    with pytest.raises(ValueError, match="has 2 values, expected 1"):
        read_tagged(write(tmp_path / "run.log", "lv_gate_v a 1.2"), {"lv_gate_v": 1})


def test_no_line_or_no_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no lv_gate_v line"):
        read_labelled(write(tmp_path / "run.log", "lv_gate_vx a 1.0", "# lv_gate_v a 1.0"), "lv_gate_v", 1)
    with pytest.raises(ValueError, match="no such log"):
        read_labelled(tmp_path / "absent.log", "lv_gate_v", 1)
