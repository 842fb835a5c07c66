# ------------------------------------------------------------------------------
# test_trim.py  trim code search
# ------------------------------------------------------------------------------
import pathlib

import pytest

from puktunedfilter.trim import TrimError, load_table, search

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def _counting(table):
    calls = []

    def measure(code):
        calls.append(code)
        return table[code]

    return measure, calls


def test_monotonic_table_gives_known_code():
    table = load_table(CASES / "table_monotonic_code17.csv")
    measure, calls = _counting(table)
    result = search(measure)
    assert result.code == 17
    assert len(calls) <= 6
    assert len(set(calls)) == len(calls)
    assert result.measurements == len(calls)


@pytest.mark.parametrize("answer", range(31))
def test_every_code_reached_in_six(answer):
    table = {code: -90.0 + 2.5 * (code - answer) - 0.4 for code in range(32)}
    measure, calls = _counting(table)
    assert search(measure).code == answer
    assert len(calls) <= 6


def test_pinned_at_top_code_fails():
    table = {code: -90.0 + 2.5 * (code - 31) - 0.4 for code in range(32)}
    with pytest.raises(TrimError, match="code 31"):
        search(lambda code: table[code])


def test_upper_neighbour_kept_when_nearer():
    table = {code: -90.0 + 2.5 * (code - 9.9) for code in range(32)}
    assert search(lambda code: table[code]).code == 10


@pytest.mark.parametrize("name", ["table_never_crosses_low.csv",
                                  "table_never_crosses_high.csv"])
def test_table_that_never_crosses_fails(name):
    table = load_table(CASES / name)
    with pytest.raises(TrimError, match="beyond the trim range"):
        search(lambda code: table[code])


def test_measurement_not_a_number_fails():
    with pytest.raises(TrimError, match="not a number"):
        search(lambda code: float("nan"))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("code,phase_deg\n0,-120\n1,abc\n")
    with pytest.raises(TrimError, match="line 3"):
        load_table(path)


def test_short_table_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("code,phase_deg\n0,-120\n1,-118\n")
    with pytest.raises(TrimError, match="every code"):
        load_table(path)
