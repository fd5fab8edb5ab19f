"""Sequencer logic bench: self-checking testbench and reset test in Icarus."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .common import ExtractError, Parser, read_text, run

ROOT = Path(__file__).resolve().parent.parent
RTL = ("rtl/lna_seq.sv", "rtl/lna_seq_icg.sv", "rtl/lna_seq_mode.sv")
PRINT_MAX = 200          # failure lines a testbench prints before it only counts
TIMEOUT = 600            # seconds for one compile or run

FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(1ps\)")
FIGURE = re.compile(r"([a-z_]+) = (\S+)")
CASE = re.compile(r"case ([a-z0-9_]+)")


class Bench:
    def __init__(self, top, cases, item, checks, failures):
        self.top = top
        self.source = f"tb/{top}.sv"
        self.cases = cases
        self.item = item            # first word of a failure line
        self.checks = checks        # figure names, in the order printed
        self.failures = failures


BENCH = Bench("lna_seq_tb",
              ("wake_from_reset", "back_to_back", "sleep_one_period", "short_en",
               "launch_phase", "reset_mid_wake", "random", "lp_after_rdy", "lp_in_precharge",
               "lp_every_cycle", "lp_wake", "iok_at_first_rise", "iok_at_first_fall",
               "iok_at_second_rise", "iok_late", "iok_sweep", "iok_never", "iok_bounce",
               "iok_low_en_fall", "iok_aperture", "random_modes"),
              "FAIL", "checks", "failures")

RESET = Bench("lna_seq_reset_tb",
              ("power_up_en_low", "power_up_en_high", "power_up_clock_high",
               "clock_running_en_low", "clock_running_en_high", "clock_stopped_low",
               "clock_stopped_high", "mid_wake"),
              "UNKNOWN", "reset_checks", "reset_unknown")


def whole_number(name, text):
    if not re.fullmatch(r"\d+", text):
        raise ExtractError(f"{name} is not a whole number ({text!r})")
    return int(text)


def parse_log(text, bench, where="log"):
    """Figures {checks, failures} from a testbench log; anything out of order is an error."""
    lines = text.splitlines()
    if not lines or not FINISH.fullmatch(lines[-1]):
        raise ExtractError(f"{where}: the testbench did not reach its end ($finish line missing)")
    cases, items, figures = [], 0, {}
    order = ("cases", bench.checks, bench.failures)

    # Read every line; each must be a case, a failure or a figure
    for number, line in enumerate(lines[:-1], 1):
        if match := CASE.fullmatch(line):
            if figures:
                raise ExtractError(f"{where}:{number}: case after the figures")
            cases.append(match.group(1))
        elif line.startswith(bench.item + " "):
            if figures:
                raise ExtractError(f"{where}:{number}: {bench.item} line after the figures")
            found = re.search(r" case=(\S+) ", line)
            if not found or not cases or found.group(1) != cases[-1]:
                raise ExtractError(f"{where}:{number}: {bench.item} line outside its case: {line}")
            items += 1
        elif match := FIGURE.fullmatch(line):
            name = match.group(1)
            if len(figures) == len(order) or name != order[len(figures)]:
                raise ExtractError(f"{where}:{number}: figure {name} out of order")
            figures[name] = whole_number(name, match.group(2))
        else:
            raise ExtractError(f"{where}:{number}: unparsed line: {line}")

    # Check the figures against the cases and the failure lines
    if len(figures) != len(order):
        missing = ", ".join(name for name in order if name not in figures)
        raise ExtractError(f"{where}: figure line missing: {missing}")
    if tuple(cases) != bench.cases:
        raise ExtractError(f"{where}: cases run {cases}, expected {list(bench.cases)}")
    if figures["cases"] != len(cases):
        raise ExtractError(f"{where}: cases = {figures['cases']}, but {len(cases)} case lines")
    if figures[bench.checks] == 0:
        raise ExtractError(f"{where}: no check was made")
    if items != min(figures[bench.failures], PRINT_MAX):
        raise ExtractError(f"{where}: {items} {bench.item} lines for {bench.failures} = "
                           f"{figures[bench.failures]}")
    return {bench.failures: figures[bench.failures], bench.checks: figures[bench.checks]}


def call(command, what):
    """Run COMMAND from the project's root; any message on stderr or a bad exit is an error."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"{what} did not end within {TIMEOUT} s") from None
    if result.returncode != 0 or result.stderr.strip():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise ExtractError(f"{what} failed (exit {result.returncode}):\n{tail}")
    return result.stdout


def simulate(bench, folder):
    """Compile BENCH with the RTL into FOLDER, run it, and parse its log."""
    image = folder / f"{bench.top}.vvp"
    log = folder / f"{bench.top}.log"

    # Compile; a warning stops the run as an error does
    print(f"logic: compiling {bench.top}", file=sys.stderr)
    call(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", bench.top, bench.source, *RTL],
         f"iverilog on {bench.top}")

    # Simulate, keep the log, and read it back
    print(f"logic: running {bench.top}", file=sys.stderr)
    log.write_text(call(["vvp", "-n", str(image)], f"vvp on {bench.top}"), encoding="ascii")
    figures = parse_log(read_text(str(log)), bench, str(log))
    print(f"logic: {bench.top}: {figures[bench.checks]} checks, "
          f"{figures[bench.failures]} {bench.failures}", file=sys.stderr)
    return figures


def body(argv):
    parser = Parser(prog="python3 -m tabwakelna.logic", description=__doc__)
    parser.add_argument("folder", nargs="?", help="output folder (default $SIGNOFF_DIR)")
    folder = parser.parse_args(argv).folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ExtractError("no output folder given and SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ExtractError(f"{tool} is not on PATH")
    return {**simulate(BENCH, folder), **simulate(RESET, folder)}


if __name__ == "__main__":
    sys.exit(run(body))
