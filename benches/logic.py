"""rf_cal's self-checking bench and reset test, in Icarus."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rfmeas import cosim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = cosim.SOURCES  # rf_cal's behavioural model, the hold as RTL
BENCH = ROOT / "rtl/tb/rf_cal_tb.sv"
RESET = ROOT / "rtl/tb/rf_cal_reset_tb.sv"
CASES = ROOT / "tests/cases/rf_cal_model_cases.svh"


class LogicError(RuntimeError):
    pass


def count(text, name):
    """The one 'NAME n' line of a testbench's output, where nothing follows the count."""
    found = re.findall(rf"^{name} (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"expected one '{name} n' line, found {len(found)}")
    return int(found[0])


def finished(text):
    if not re.search(r"^\S+: \$finish called at ", text, re.MULTILINE):
        raise LogicError("the testbench did not reach $finish")


def parse_bench(text):
    """Failures of the self-checking bench, which must have made at least one check."""
    finished(text)
    if count(text, "CHECKS") < 1:
        raise LogicError("the bench made no check")
    failures = count(text, "FAILURES")
    if failures != len(re.findall(r"^FAIL[ :]", text, re.MULTILINE)):
        raise LogicError("the failures counted differ from those printed")
    return failures


def parse_reset(text):
    """Unknown samples of the reset test, which must have sampled at least once."""
    finished(text)
    if count(text, "SAMPLES") < 1:
        raise LogicError("the reset test took no sample")
    return count(text, "UNKNOWN")


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(" ".join(map(str, command)) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def simulate(name, sources, folder, includes=()):
    program = folder / f"{name}.vvp"
    flags = [f"-I{path}" for path in includes]
    run(["iverilog", "-g2012", "-Wall", *flags, *cosim.cell_model_flags(), "-o", program, *sources], folder, f"{name}.compile.log")
    return run(["vvp", "-n", program], folder, f"{name}.log")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/dev/logic")
    folder.mkdir(parents=True, exist_ok=True)
    for path in (*RTL, BENCH, RESET, CASES):
        if not path.is_file():
            raise LogicError(f"missing {path.relative_to(ROOT)}")

    failures = parse_bench(simulate("rf_cal_tb", [*RTL, BENCH], folder, [CASES.parent]))
    unknown = parse_reset(simulate("rf_cal_reset_tb", [*RTL, RESET], folder))

    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, cosim.CosimError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
