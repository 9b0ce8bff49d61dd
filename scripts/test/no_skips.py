#!/usr/bin/env python3
"""Nothing outside the one list (NOT_YET_MET.md) may be skipped, disabled or marked as expected to fail.

  no_skips.py [--src DIR] LIST MAKEFILE... -- CHECK_TARGET...

CHECK_TARGET... are what `make test` runs (the prerequisites of `checks`). Fails (TST-000x) when
  - a check or damage target that a Makefile defines is not run by `make test`, unless the list names it
    (or its family, as `block-*`);
  - a unit test under DIR (src/) is hidden or allowed to fail (Catch2 `[.]`, `[!mayfail]`,
    `[!shouldfail]`, `SKIP(`);
  - a check's recipe swallows its command's failure (`|| true`);
  - the list is malformed (a row without its four fields).
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def rows(list_file: Path):
    found = []
    for line in list_file.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if not line.startswith("|") or cells[0] in ("figure", "") or set(cells[0]) <= set("-"):
            continue
        if len(cells) != 4 or not all(cells) or not re.fullmatch(r"\d+", cells[3]):
            sys.exit(f"TST-0004: {list_file}: a row needs the figure, now, wanted and an issue number: {line}")
        found.append(cells)
    return found


def main():
    args = sys.argv[1:]
    src_dir = ROOT / "src"
    if args[:1] == ["--src"]:
        src_dir, args = Path(args[1]), args[2:]
    sep = args.index("--")
    list_file, makefiles, run = Path(args[0]), [Path(m) for m in args[1:sep]], args[sep + 1:]
    listed = " ".join(" ".join(r) for r in rows(list_file))
    # A row may name a family of targets: `block-*`.
    families = re.findall(r"`([A-Za-z0-9_-]+)\*`", listed)
    problems = []
    ran = {re.sub(r"/.*", "", t) for t in run}
    for mk in makefiles:
        text = mk.read_text()
        # A rule's literal name up to its first variable or pattern: check-spice-$(1)/% is check-spice-.
        for target in sorted(set(re.findall(r"^((?:block-)?(?:check|damage)-[A-Za-z0-9_-]*)[^:=\n]*:(?!=)",
                                            text, re.M))):
            covered = target.rstrip("-") in listed or any(target.startswith(f) for f in families)
            if not any(r.startswith(target) for r in ran) and not covered:
                problems.append(f"TST-0001: {mk.name}: {target} is not run by make test and not in {list_file.name}")
        for m in re.finditer(r"^\t.*\$\(CHECK\).*\|\| true", text, re.M):
            problems.append(f"TST-0003: {mk.name}: a recipe swallows a failure: {m.group(0).strip()}")
    for src in sorted(src_dir.glob("**/tests/*.cpp")):
        for n, line in enumerate(src.read_text().splitlines(), 1):
            if re.search(r'"[^"]*\[(\.|!mayfail|!shouldfail)\][^"]*"|\bSKIP\(', line):
                problems.append(f"TST-0002: {src}:{n}: a hidden or may-fail unit test: {line.strip()}")
    for p in problems:
        print(p)
    if problems:
        sys.exit(1)
    print(f"no check skipped outside {list_file.name} ({len(ran)} kinds of check run)")


if __name__ == "__main__":
    main()
