#!/usr/bin/env python3
"""Nothing outside the one list (NOT_YET_MET.md) may be skipped, disabled or marked as expected to fail.

  no_skips.py [--src DIR] [-C DIR] LIST [VAR=VALUE...] -- RUN...

RUN... is what `make test` runs ($(CHECKS_RUN) and check-no-skips); VAR=VALUE (CELLS=..., TEST_CELLS=...)
are given to make as `make test` gives them; -C DIR is the tree whose Makefile make reads (default: this
one). A check is every target, explicit or pattern, of every makefile make reads whose recipe runs
$(CHECK) (run_check.sh): make itself prints them with their file (make -p), so that a rule made by
$(eval), $(foreach) or a static pattern, or the second target of a rule line, is seen as make sees it.
A pattern check (check-drc/%) is run when a RUN item matches it (check-drc/fsg_nand2_1), a plain one
when a RUN item is its very name: never by prefix. Fails when
  TST-0001 a check is not run, unless the list names it exactly (or its family, as `block-*`);
  TST-0002 a unit test under DIR (src/) is hidden or allowed to fail (Catch2 `[.]`, `[!mayfail]`,
           `[!shouldfail]`, `SKIP(`);
  TST-0003 a check's recipe swallows a failure (`|| true`, `|| :`, `|| exit 0`, a `-` line, .IGNORE);
  TST-0004 a row of the list does not parse (its four fields: figure, now, wanted, issue number);
  TST-0050 the list is missing;  TST-0054 the list has no header row;
  TST-0051 a makefile that make reads is missing;
  TST-0052 make cannot read the makefiles into its database;  TST-0056 the database is cut short;
  TST-0053 make's database holds no check at all: nothing would prove anything;
  TST-0055 a RUN item is no check that make knows (make runs no check for it: no result is written);
  TST-0057 a per-cell check (a pattern whose RUN items name cells) is run for some cells and not for
           others of the same kind (CELLS, the library's, or TEST_CELLS, the test cells').
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HEADER = ["figure", "now", "wanted", "issue"]
# A goal that asks make for nothing: -q then only reads the makefiles and prints what it read.
GOAL = ".no-skips-database"
# A recipe runs a check when it calls run_check.sh, itself or through a variable.
RUNS_CHECK = re.compile(r"\$[({]CHECK[)}]|run_check\.sh")
SWALLOWED = re.compile(r"\|\|\s*(true|:|exit\s+0)\s*($|[;)}&|])")


def fail(msg):
    print(msg)
    sys.exit(1)


def cells(line):
    return [c.strip() for c in line.strip("|").split("|")]


def list_rows(list_file: Path):
    """The list's rows (figure, now, wanted, issue) under its header row."""
    if not list_file.is_file():
        fail(f"TST-0050: {list_file}: the list of figures not yet met is missing")
    lines = [l.strip() for l in list_file.read_text().splitlines()]
    head = next((n for n, l in enumerate(lines) if l.startswith("|") and cells(l) == HEADER), None)
    if head is None:
        fail(f"TST-0054: {list_file}: no header row | figure | now | wanted | issue |")
    found = []
    for line in (l for l in lines[head + 1:] if l.startswith("|")):
        row = cells(line)
        if all(set(c) <= set("-: ") and c for c in row) and len(row) == 4:
            continue
        if len(row) != 4 or not all(row) or not re.fullmatch(r"\d+", row[3]) or not line.endswith("|"):
            fail(f"TST-0004: {list_file}: a row needs the figure, now, wanted and an issue number: {line}")
        found.append(row)
    return found


def database(make_dir: Path, variables):
    """make's database of make_dir's Makefile as `make test` reads it."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES")}
    cmd = ["make", "--no-print-directory", "-pq", "-C", str(make_dir), "-f", "Makefile",
           f"--eval={GOAL}:", *variables, GOAL]
    try:
        run = subprocess.run(cmd, env=env, capture_output=True, text=True)
    except OSError as e:
        fail(f"TST-0052: make cannot run: {e}")
    for m in re.finditer(r"^(?:(\S+?):\d+|make): (\S+): No such file or directory$", run.stderr, re.M):
        fail(f"TST-0051: {m.group(1) or 'make -f'} reads {m.group(2)}, which is missing")
    if run.returncode != 0:
        why = (run.stderr.strip().splitlines() or [f"exit {run.returncode}"])[-1]
        fail(f"TST-0052: make cannot read {make_dir / 'Makefile'} into its database: {why}")
    lines = run.stdout.splitlines()
    # Both ends of the database, or it may lack any part (make killed, its output cut short).
    if not (any(l.startswith("# Make data base, printed on") for l in lines)
            and any(l.startswith("# Finished Make data base on") for l in lines)):
        fail(f"TST-0056: make's database of {make_dir / 'Makefile'} is cut short: {len(lines)} lines, "
             "without its first or last line")
    return lines


def parse(lines):
    """Variables (name -> unexpanded value) and rules [(target, is_pattern, file, line, recipe lines)]."""
    variables, rules = {}, []
    section, i = None, 0
    while i < len(lines):
        line = lines[i]
        if line.startswith("# ") and line[2:] in ("Variables", "Implicit Rules", "Files", "VPATH Search Paths",
                                                   "Directories", "Pattern-specific Variable Values"):
            section = line[2:]
        elif section == "Variables" and line.startswith("define "):
            end = lines.index("endef", i)
            variables[line[7:].strip()] = "\n".join(lines[i + 1:end])
            i = end
        elif section == "Variables" and (m := re.match(r"^([^#\s][^\s]*) (?:::?=|=|\?=|\+=) ?(.*)$", line)):
            variables[m.group(1)] = m.group(2)
        elif (section in ("Implicit Rules", "Files") and line and line[0] not in "#\t"
              and (m := re.match(r"^(.+?[^\\]):{1,2}(?:\s|$)", line))
              and not (i > 0 and lines[i - 1] == "# Not a target:")):
            j, src, recipe = i + 1, None, []
            while j < len(lines) and lines[j]:
                if r := re.match(r"^#  recipe to execute \(from '(.+)', line (\d+)\):$", lines[j]):
                    src = (r.group(1), int(r.group(2)))
                elif src:
                    recipe.append(lines[j][1:] if lines[j].startswith("\t") else lines[j])
                j += 1
            target = m.group(1).replace("\\:", ":")
            if src:
                rules.append((target, section == "Implicit Rules", src[0], src[1], recipe))
            elif target == ".IGNORE":
                rules.append((target, False, None, 0, line.split(":", 1)[1].split()))
            i = j
        i += 1
    return variables, rules


def runs_check(text, variables, seen=()):
    """Whether text runs $(CHECK), directly or through the variables it names."""
    if RUNS_CHECK.search(text):
        return True
    for name in set(re.findall(r"\$[({](?:call\s+)?([A-Za-z0-9_.-]+)", text)) - set(seen):
        if name in variables and runs_check(variables[name], variables, (*seen, name)):
            return True
    return False


def matches(pattern, item):
    before, _, after = pattern.partition("%")
    return len(item) > len(before) + len(after) and item.startswith(before) and item.endswith(after)


def per_cell_gaps(stems, variables):
    """A pattern check whose stems name cells (check-drc/CELL, check-liberty/tt/CELL, check-verilog/DIR/CELL)
    must name every cell of each kind it names any of, under each prefix: one cell left out is a check
    skipped for that cell."""
    kinds = {"library cells (CELLS)": set(variables.get("CELLS", "").split()),
             "test cells (TEST_CELLS)": set(variables.get("TEST_CELLS", "").split())}
    gaps = []
    for pattern, items in sorted(stems.items()):
        groups = {}
        for stem in items:
            prefix, _, cell = stem.rpartition("/")
            groups.setdefault(prefix, set()).add(cell)
        for prefix, named in sorted(groups.items()):
            for kind, every in kinds.items():
                if named & every and (missing := sorted(every - named)):
                    at = f" under {prefix}/" if prefix else ""
                    gaps.append(f"TST-0057: {pattern} runs for {len(named & every)} of the {len(every)} {kind}{at}: "
                                f"not for {', '.join(missing[:5])}{' ...' if len(missing) > 5 else ''}")
    return gaps


def main():
    args = sys.argv[1:]
    src_dir, make_dir = ROOT / "src", ROOT
    while args[:1] in (["--src"], ["-C"]):
        if args[0] == "--src":
            src_dir = Path(args[1])
        else:
            make_dir = Path(args[1])
        args = args[2:]
    if "--" not in args or not args:
        sys.exit(__doc__)
    sep = args.index("--")
    list_file, variables, run = Path(args[0]), args[1:sep], args[sep + 1:]
    listed = " ".join(" ".join(r) for r in list_rows(list_file))
    # A row names a check by its exact name (a pattern as make prints it, check-drc/%), or a family as `block-*`.
    names = {t.rstrip(".,:;") for t in re.findall(r"[A-Za-z0-9_./%-]+", listed)}
    families = re.findall(r"`([A-Za-z0-9_-]+-)\*`", listed)

    make_vars, rules = parse(database(make_dir, variables))
    ignored = next((r[4] for r in rules if r[0] == ".IGNORE"), None)
    checks = [r for r in rules if r[0] != ".IGNORE" and runs_check("\n".join(r[4]), make_vars)]
    if not checks:
        fail(f"TST-0053: make's database of {make_dir / 'Makefile'} holds no check (no recipe runs $(CHECK)): "
             "0 checks prove nothing")
    # The recipe make runs for a RUN item: its own rule's, else that of the pattern with the shortest stem.
    check_names = {r[0] for r in checks}
    explicit = {t for t, pattern, *_ in rules if not pattern}
    patterns = [t for t, pattern, *_ in rules if pattern and t != "%"]
    ran = set()
    problems = []
    stems = {}  # pattern check -> the stems of the RUN items it runs
    for item in run:
        kinds = {item} if item in explicit else set()
        if not kinds and (found := [p for p in patterns if matches(p, item)]):
            shortest = min(len(item) - len(p) + 1 for p in found)
            kinds = {p for p in found if len(item) - len(p) + 1 == shortest}
            for p in kinds & check_names:
                before, _, after = p.partition("%")
                stems.setdefault(p, []).append(item[len(before):len(item) - len(after)])
        if not kinds & check_names:
            problems.append(f"TST-0055: {item} is run by make test but is no check that make knows")
        ran |= kinds & check_names
    problems += per_cell_gaps(stems, dict(v.split("=", 1) for v in variables if "=" in v))
    for target, _, src, line, recipe in sorted(checks, key=lambda r: (r[2], r[3], r[0])):
        if target not in ran and target not in names and not any(target.startswith(f) for f in families):
            problems.append(f"TST-0001: {src}: {target} is not run by make test and not in {list_file.name}")
        for n, step in enumerate(recipe):
            # A command's own line may start with `-` (make ignores its failure), not a continued one.
            ignores = "-" in re.match(r"^[@+-]*", step).group(0) and not (n and recipe[n - 1].endswith("\\"))
            if SWALLOWED.search(step) or ignores:
                problems.append(f"TST-0003: {src}: {target} swallows a failure (rule at line {line}): {step.strip()}")
        if ignored is not None and (not ignored or target in ignored):
            problems.append(f"TST-0003: {src}: {target} swallows a failure (rule at line {line}): .IGNORE")
    for src in sorted(src_dir.glob("**/tests/*.cpp")):
        for n, line in enumerate(src.read_text().splitlines(), 1):
            if re.search(r'"[^"]*\[(\.|!mayfail|!shouldfail)\][^"]*"|\bSKIP\(', line):
                problems.append(f"TST-0002: {src}:{n}: a hidden or may-fail unit test: {line.strip()}")
    for p in problems:
        print(p)
    if problems:
        sys.exit(1)
    files = {r[2] for r in checks}
    print(f"no check skipped outside {list_file.name}: {len(checks)} kinds of check "
          f"({sum(r[1] for r in checks)} patterns) in {len(files)} makefiles, {len(ran)} run by {len(run)} targets")


if __name__ == "__main__":
    main()
