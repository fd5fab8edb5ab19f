"""Command-line plumbing shared by the extractors."""
import argparse
import math
import os
import sys


class ExtractError(Exception):
    """The input can't give the figure: missing, truncated or garbled, or out of rule."""


class Parser(argparse.ArgumentParser):
    """argparse whose usage errors end as `error: ...` like every other failure."""

    def error(self, message):
        raise ExtractError(f"{self.prog}: {message}")


def data_path(arg, default):
    """FILE if given, else DEFAULT inside $SIGNOFF_DIR."""
    if arg:
        return arg
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise ExtractError(f"no file given and SIGNOFF_DIR is not set (looked for {default})")
    return os.path.join(run_dir, default)


def read_text(path):
    """The whole file as text; missing, unreadable or empty files are errors."""
    try:
        with open(path, "r", encoding="ascii") as fh:
            text = fh.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise ExtractError(f"cannot read {path}: {exc}") from None
    if not text.strip():
        raise ExtractError(f"{path} is empty")
    if not text.endswith("\n"):
        # ngspice ends every line it writes; a missing newline is a cut file.
        raise ExtractError(f"{path}: last line is cut (no end of line)")
    return text


def format_figures(figs):
    """`name = number` lines; every figure must be a finite float."""
    lines = []
    for name, value in figs.items():
        value = float(value)
        if not math.isfinite(value):
            raise ExtractError(f"{name} is not finite ({value})")
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


def file_body(module, doc, default, what, compute):
    """The body of an extractor that reads one file: `python3 -m tabwakelna.MODULE [FILE]`,
    FILE defaulting to DEFAULT in $SIGNOFF_DIR; COMPUTE(path) gives the figures."""
    def body(argv):
        ap = Parser(prog=f"python3 -m tabwakelna.{module}", description=doc.splitlines()[0])
        ap.add_argument("file", nargs="?", help=f"{what} (default $SIGNOFF_DIR/{default})")
        return compute(data_path(ap.parse_args(argv).file, default))
    return body


def run(body, argv=None):
    """Run BODY(argv) -> figures; print them, or `error:` on stderr and exit 1."""
    try:
        text = format_figures(body(argv))
    except ExtractError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(text)
    return 0
