import numpy as np
import pytest

from waltz.waveform import read_wrdata

TRANSIENT = """\
 time            v(outp)         v(outn)        
 0.00000000e+00  1.20000000e+00  1.10000000e+00 
 1.00000000e-12  1.25000000e+00  1.05000000e+00 
 2.50000000e-12  1.30000000e+00  1.00000000e+00 
"""

AC = """\
 frequency       v(tank)         v(tank)        
 1.00000000e+08  9.99014013e-01 -3.13849508e-02 
 3.25000000e+08  9.89682785e-01 -1.01048355e-01 
"""


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_transient_columns(tmp_path):
    wave = read_wrdata(write(tmp_path, TRANSIENT), required=["v(outp)", "V(OUTN)"])
    assert wave.scale_name == "time"
    assert wave.names == ["v(outp)", "v(outn)"]
    assert wave["time"][2] == 2.5e-12
    assert wave["v(outp)"][1] == 1.25
    np.testing.assert_allclose(wave.differential("v(outp)", "v(outn)"), [0.1, 0.2, 0.3])


def test_complex_pair(tmp_path):
    wave = read_wrdata(write(tmp_path, AC))
    assert wave.scale_name == "frequency"
    assert wave["v(tank)"][1] == pytest.approx(0.989682785 - 0.101048355j)


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time v(outp)\n", "no data rows"),
    (" 0.0 1.2\n 1e-12 1.3\n", "wr_vecnames"),
    (" time v(outp)\n 0.0 1.2\n 1e-12\n", "1 fields where the header names 2"),
    (" time v(outp)\n 0.0 1.2\n 1e-12 1.2.5\n", "non-numeric"),
    (" time v(outp)\n 0.0 1.2\n 1e-12 nan\n", "non-finite"),
    (" time v(outp)\n 0.0 1.2\n 1e-12 1.3\n 0.0 1.2\n", "decreases"),
    (" time v(outp) v(outn) v(outp)\n 0.0 1.2 1.1 1.2\n", "appears twice"),
])
def test_garbled(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path, text))


def test_missing_column(tmp_path):
    path = write(tmp_path, TRANSIENT)
    with pytest.raises(ValueError, match=r"no column 'v\(out\)'"):
        read_wrdata(path, required=["v(out)"])
    with pytest.raises(ValueError, match="no column"):
        read_wrdata(path)["v(vtune)"]
