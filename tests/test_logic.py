"""Log parser of the sequencer logic bench."""
from pathlib import Path

import pytest

from runners import run_cli
from tabwakelna import logic
from tabwakelna.common import ExtractError, read_text

CASES = Path(__file__).resolve().parent / "cases"


def parse(name, bench=logic.BENCH):
    return logic.parse_log(read_text(str(CASES / name)), bench, name)


def test_good_log():
    assert parse("logic_good.log") == {"failures": 0, "checks": 338675}


def test_failures_are_counted():
    assert parse("logic_failures.log") == {"failures": 12, "checks": 338655}


def test_reset_log():
    assert parse("logic_reset_good.log", logic.RESET) == {"reset_unknown": 0, "reset_checks": 2700}


@pytest.mark.parametrize("name, says", [
    ("logic_missing_line.log", "figure line missing: failures"),
    ("logic_garbled.log", "not a whole number"),
    ("logic_cut.log", "did not reach its end"),
    ("logic_unparsed.log", "unparsed line"),
])
def test_bad_log_fails(name, says):
    with pytest.raises(ExtractError, match=says):
        parse(name)


def test_log_of_the_other_bench_fails():
    with pytest.raises(ExtractError, match="out of order"):
        parse("logic_reset_good.log")


def test_failure_lines_must_match_the_count():
    text = read_text(str(CASES / "logic_failures.log")).replace("failures = 12", "failures = 0")
    with pytest.raises(ExtractError, match="12 FAIL lines"):
        logic.parse_log(text, logic.BENCH)


@pytest.mark.parametrize("case", ["short_en", "lp_after_rdy", "iok_at_first_fall", "iok_sweep",
                                  "iok_never", "random_modes"])
def test_missing_case_fails(case):
    text = read_text(str(CASES / "logic_good.log")).replace(f"case {case}\n", "")
    with pytest.raises(ExtractError, match="cases run"):
        logic.parse_log(text, logic.BENCH)


def test_no_folder_fails():
    result = run_cli("logic")
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""
