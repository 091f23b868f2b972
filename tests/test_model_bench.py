"""The model bench's response-table reader and its use of the attenuation model."""

import numpy as np
import pytest

from anicor import attenuation
from anicor.model_bench import read_table
from anicor.bench import BenchError


def write(tmp_path, rows):
    p = tmp_path / "model_ac.txt"
    p.write_text("\n".join(" ".join(f"{x:.12e}" for x in r) for r in rows) + "\n")
    return p


def test_single_pole_table_gives_the_closed_form(tmp_path):
    f = np.logspace(0, 9, 901)
    h = -105.0 / (1 + 1j * f / 127e3)          # any gain and sign: taken relative to DC
    p = write(tmp_path, np.column_stack([f, h.real, h.imag]))
    freqs, table = read_table(p)
    e = attenuation.e_from_table(freqs, table, 10e3)
    assert e == pytest.approx(attenuation.e_closed_form(127e3, 10e3), abs=2e-6)
    assert 0.049 < e < 0.051


def test_real_and_imaginary_are_not_swapped(tmp_path):
    p = write(tmp_path, [[1, 2.0, -3.0], [10, 4.0, 5.0], [100, 6.0, 7.0]])
    freqs, table = read_table(p)
    assert list(freqs) == [1, 10, 100] and table[0] == 2 - 3j and table[1] == 4 + 5j


@pytest.mark.parametrize("text", ["", "1 2\n3 4\n5 6\n", "1 2 3\n", "1 2 x\n4 5 6\n7 8 9\n"])
def test_garbled_or_short_table_fails(tmp_path, text):
    p = tmp_path / "model_ac.txt"
    p.write_text(text)
    with pytest.raises(BenchError):
        read_table(p)


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        read_table(tmp_path / "absent.txt")
