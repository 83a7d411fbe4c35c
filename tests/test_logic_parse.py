from pathlib import Path

import pytest

from benches import logic

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_bench_output_with_no_failure():
    assert logic.parse_bench(text("logic_bench_pass.txt")) == 0


def test_bench_output_with_failures():
    assert logic.parse_bench(text("logic_bench_fail.txt")) == 2


def test_reset_output_counts_unknown_samples():
    assert logic.parse_reset(text("logic_reset_unknown.txt")) == 1


@pytest.mark.parametrize("edit", [
    lambda output: output.replace("FAILURES 2", ""),
    lambda output: output.replace("FAILURES 2", "FAILURES two"),
    lambda output: output.replace("FAILURES 2", "FAILURES 2\nFAILURES 0"),
    lambda output: output.replace("FAILURES 2", "FAILURES 0"),
    lambda output: output.replace("CHECKS 225", "CHECKS 0"),
    lambda output: output.replace("CHECKS 225", ""),
    lambda output: output.replace("$finish called", "stopped"),
    lambda output: output[: output.index("FAILURES")],
    lambda output: "",
])
def test_garbled_or_missing_bench_output_fails(edit):
    with pytest.raises(logic.LogicError):
        logic.parse_bench(edit(text("logic_bench_fail.txt")))


@pytest.mark.parametrize("edit", [
    lambda output: output.replace("UNKNOWN 1", ""),
    lambda output: output.replace("UNKNOWN 1", "UNKNOWN -1"),
    lambda output: output.replace("SAMPLES 10240", "SAMPLES 0"),
    lambda output: output.replace("$finish called", "stopped"),
    lambda output: "",
])
def test_garbled_or_missing_reset_output_fails(edit):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(edit(text("logic_reset_unknown.txt")))
