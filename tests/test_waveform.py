# wrdata reader tests

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lna import waveform  # noqa: E402

# Lines as ngspice 45 writes them with wr_singlescale, wr_vecnames and numdgt=10
TRANSIENT = """\
 time              v(a)              v(b)             
 0.0000000000e+00  0.0000000000e+00  0.0000000000e+00 
 1.0000000000e-13  6.2831848938e-04  6.2819285081e-08 
 2.0000000000e-13  1.2566367307e-03  1.8844526910e-07 
"""

AC = """\
 frequency         v(a)              v(a)              v(b)              v(b)             
 1.0000000000e+08  1.0000000000e+00  0.0000000000e+00  4.5508491882e-01 -1.4296914377e-01 
 3.2500000000e+08  1.0000000000e+00  0.0000000000e+00  2.4480080246e-01 -2.4994593084e-01 
 5.5000000000e+08  1.0000000000e+00  0.0000000000e+00  1.2545303187e-01 -2.1676727781e-01 
"""

DIVIDER = """\
resistor divider for the wrdata format
.option num_threads=1
vin a 0 dc 0 sin(0 1 1e9) ac 1
r1 a b 1k
r2 b 0 3k
c1 b 0 1p
.tran 10p 2n
.ac lin 5 1e8 1e9
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata tran.txt v(a) v(b)
setplot ac1
wrdata ac.txt v(a) v(b)
.endc
.end
"""


def write(tmp_path, text, name="case.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_real_vectors(tmp_path):
    data = waveform.read(write(tmp_path, TRANSIENT), required=("time", "v(a)", "v(b)"))
    assert data.scale == "time"
    assert len(data) == 3
    assert data["v(a)"][1] == pytest.approx(6.2831848938e-04, rel=1e-12)
    assert data["time"][2] == pytest.approx(2e-13, rel=1e-12)
    assert not np.iscomplexobj(data["v(b)"])


def test_pairs_complex_columns(tmp_path):
    data = waveform.read(write(tmp_path, AC), required=("frequency", "v(b)"))
    assert data.scale == "frequency"
    assert np.iscomplexobj(data["v(b)"])
    assert data["v(b)"][0] == pytest.approx(4.5508491882e-01 - 1.4296914377e-01j, rel=1e-12)
    assert data["frequency"][-1] == pytest.approx(5.5e8)


def test_names_ignore_case(tmp_path):
    data = waveform.read(write(tmp_path, AC))
    assert data["V(B)"] is data["v(b)"]
    assert "V(A)" in data


def test_missing_file(tmp_path):
    with pytest.raises(waveform.WaveformError, match=r"absent\.txt: no such file"):
        waveform.read(tmp_path / "absent.txt")


def test_missing_vector(tmp_path):
    with pytest.raises(waveform.WaveformError, match=r"case\.txt: no vector 'vout' in the header \(found time, v\(a\), v\(b\)\)"):
        waveform.read(write(tmp_path, TRANSIENT), required=("time", "vout"))
    data = waveform.read(write(tmp_path, TRANSIENT))
    with pytest.raises(waveform.WaveformError, match="no vector 'vsrc'"):
        data["vsrc"]


def test_short_line(tmp_path):
    text = TRANSIENT.replace(" 1.8844526910e-07 \n", "\n")
    with pytest.raises(waveform.WaveformError, match=r"case\.txt:4: 2 columns where the header has 3"):
        waveform.read(write(tmp_path, text))


def test_garbled_value(tmp_path):
    text = TRANSIENT.replace("6.2831848938e-04", "6.28318x8938e-04")
    with pytest.raises(waveform.WaveformError, match=r"case\.txt:3: '6\.28318x8938e-04' is not a number"):
        waveform.read(write(tmp_path, text))


def test_not_finite(tmp_path):
    text = TRANSIENT.replace("1.2566367307e-03", "nan")
    with pytest.raises(waveform.WaveformError, match=r"case\.txt:4: value 'nan' is not finite"):
        waveform.read(write(tmp_path, text))


def test_too_few_rows(tmp_path):
    with pytest.raises(waveform.WaveformError, match="3 data rows, at least 10 needed"):
        waveform.read(write(tmp_path, TRANSIENT), min_rows=10)


def test_empty_file(tmp_path):
    with pytest.raises(waveform.WaveformError, match=r"case\.txt:1: empty file"):
        waveform.read(write(tmp_path, ""))


def test_no_header(tmp_path):
    text = "".join(TRANSIENT.splitlines(keepends=True)[1:])
    with pytest.raises(waveform.WaveformError, match="wr_vecnames"):
        waveform.read(write(tmp_path, text))


def test_scale_per_vector(tmp_path):
    text = (" time              v(a)              time              v(b)             \n"
            " 0.0000000000e+00  0.0000000000e+00  0.0000000000e+00  0.0000000000e+00 \n"
            " 1.0000000000e-13  6.2831848938e-04  1.0000000000e-13  6.2819285081e-08 \n")
    with pytest.raises(waveform.WaveformError, match="wr_singlescale"):
        waveform.read(write(tmp_path, text))


def test_second_block(tmp_path):
    text = TRANSIENT + "\n" + TRANSIENT.splitlines(keepends=True)[1]
    with pytest.raises(waveform.WaveformError, match=r"case\.txt:6: data continues after the blank line 5"):
        waveform.read(write(tmp_path, text))


def test_real_ngspice_file(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the wrdata format cannot be checked"
    deck = write(tmp_path, DIVIDER, "divider.sp")
    subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True, timeout=60)

    # Check the transient columns
    transient = waveform.read(tmp_path / "tran.txt", required=("time", "v(a)", "v(b)"), min_rows=50)
    assert transient.scale == "time"
    assert not np.iscomplexobj(transient["v(a)"])
    assert np.all(np.diff(transient["time"]) > 0)

    # Check the AC divider against R2 || C over R1 + R2 || C
    ac = waveform.read(tmp_path / "ac.txt", required=("frequency", "v(a)", "v(b)"), min_rows=5)
    omega = 2 * np.pi * ac["frequency"]
    lower = 1 / (1 / 3e3 + 1j * omega * 1e-12)
    assert np.iscomplexobj(ac["v(b)"])
    np.testing.assert_allclose(ac["v(b)"], lower / (1e3 + lower), rtol=1e-8)
    np.testing.assert_allclose(ac["v(a)"], 1.0, rtol=1e-12)
