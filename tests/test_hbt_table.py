import pytest

from waltz.hbt_table import table


def test_rows_pair_bias_and_ac(tmp_path):
    log = tmp_path / "hbt.log"
    log.write_text("hbt_bias 4 0.88 4.0\nhbt_ac 120.0 300.0\nhbt_bias 1 0.80 0.5\nhbt_ac 15.0 150.0\n")
    rows = table(log)
    assert rows[0] == pytest.approx((4, 0.88, 4.0, 1.0, 120.0, 30.0, 300.0))
    assert rows[1][3] == pytest.approx(0.5)
    assert rows[1][5] == pytest.approx(30.0)


def test_unpaired_or_negative_fails(tmp_path):
    log = tmp_path / "hbt.log"
    log.write_text("hbt_bias 4 0.88 4.0\n")
    with pytest.raises(ValueError, match="no hbt_ac"):
        table(log)
    log.write_text("hbt_bias 4 0.88 4.0\nhbt_bias 4 0.9 5.0\nhbt_ac 1 2\n")
    with pytest.raises(ValueError, match="2 bias points but 1"):
        table(log)
    log.write_text("hbt_bias 4 0.88 -4.0\nhbt_ac 1 2\n")
    with pytest.raises(ValueError, match="collector current"):
        table(log)
