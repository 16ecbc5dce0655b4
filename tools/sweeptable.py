"""Markdown table of every figure that the decks (run.log) and their scripts (post.log) printed in a signoff sim folder.

Usage: python3 tools/sweeptable.py RUN_FOLDER --out FILE --command "CMD" [--title TEXT]
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
REASON = re.compile(r"^(no figure|no raw written|error)\b.*", re.IGNORECASE)


class TableError(ValueError):
    """The run folder holds nothing to tabulate."""


def figures(log: str) -> tuple[dict[str, float], list[str]]:
    """The 'name = number' lines of a run log, last one of each name, and why none was given."""
    found: dict[str, float] = {}
    reasons = []
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
        elif REASON.match(line.strip()):
            reasons.append(line.strip())
    return found, reasons


def collect(folder: Path) -> dict[str, dict[str, tuple[dict[str, float], list[str]]]]:
    """bench -> case -> (figures, reasons) for every run.log under FOLDER/spec."""
    runs: dict[str, dict[str, tuple[dict[str, float], list[str]]]] = {}
    for log in sorted((folder / "spec").glob("*/*/run.log"), key=lambda p: natural(str(p))):
        bench, case = log.parent.parent.name, log.parent.name
        text = log.read_text(errors="replace")
        post = log.with_name("post.log")
        if post.is_file():
            text += "\n" + post.read_text(errors="replace")
        runs.setdefault(bench, {})[case] = figures(text)
    if not runs:
        raise TableError(f"no run.log under {folder}/spec/BENCH/CASE")
    return runs


def natural(name: str) -> list:
    """Sort key that puts sample_2 before sample_10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def number(x: float) -> str:
    return f"{x:.4g}"


def table(runs, title: str, command: str) -> str:
    out = [f"# {title}", "", f"Made by `{command}`, then `python3 tools/sweeptable.py`.", ""]
    for bench, cases in runs.items():
        names = sorted({n for figs, _ in cases.values() for n in figs})
        out += [f"## {bench}", ""]
        missing = {case: "no figure: " + ("; ".join(reasons) or "see the run's log")
                   for case, (figs, reasons) in cases.items() if not figs}
        if len(names) > len(cases):
            # many figures, few cases: one row a figure
            shown = [c for c in cases if c not in missing]
            out += ["| figure | " + " | ".join(shown) + " |", "|---|" + "---|" * len(shown)]
            for n in names:
                out.append(f"| {n} | " + " | ".join(number(cases[c][0][n]) if n in cases[c][0] else ""
                                                    for c in shown) + " |")
            out += [""] + [f"{case}: {why}" for case, why in missing.items()]
        else:
            out += ["| case | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
            for case, (figs, _) in cases.items():
                cells = ([number(figs[n]) if n in figs else "" for n in names] if figs
                         else [missing[case]] + [""] * (len(names) - 1))
                out.append(f"| {case} | " + " | ".join(cells) + " |")
        out.append("")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", type=Path)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--command", required=True, help="the signoff sim command that made the folder")
    ap.add_argument("--title", default="Recorded runs")
    a = ap.parse_args(argv)
    try:
        text = table(collect(a.folder), a.title, a.command)
    except TableError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
