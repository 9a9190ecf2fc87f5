import pytest

from conftest import CASES
from rxmeas import wavefile


def test_complex_columns():
    scale, columns = wavefile.read(CASES / "ac_pair.dat", complex_data=True)
    assert scale == [1e3, 1e4, 1e5]
    assert columns["v(a)"][1] == complex(0.5, -0.5)
    assert columns["v(b)"][0] == complex(2, -1)


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "missing.dat"])
def test_bad_files_fail(name):
    with pytest.raises(wavefile.WaveError):
        wavefile.read(CASES / name)


def test_missing_vector_named():
    _, columns = wavefile.read(CASES / "ac_pair.dat", complex_data=True)
    with pytest.raises(wavefile.WaveError, match="no vector v\\(c\\)"):
        wavefile.column(columns, "v(c)")


def test_complex_header_must_pair(tmp_path):
    path = tmp_path / "odd.dat"
    path.write_text(" frequency v(a) v(b)\n 1 1 0\n 2 1 0\n")
    with pytest.raises(wavefile.WaveError):
        wavefile.read(path, complex_data=True)
