"""The run a report's figures come from: the command, the commit of the sources and the cores, so that
every figure in a committed report names the run that made it."""
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def run_line(command: str) -> str:
    def git(*args):  # trailing whitespace only: a status line starts with its column of spaces
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.rstrip()
    commit = git("rev-parse", "--short=7", "HEAD") or "no commit (not a git checkout)"
    # Documents, reports and committed data written by a run are not the sources it ran on.
    changed = [l for l in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not l[3:].endswith(".md") and not l[3:].startswith(("liberty/", "lef/", "cells/resize.json"))]
    cores = len(os.sched_getaffinity(0))  # the cores this run may use (taskset), not the machine's
    return (f"Run: `{command}` at commit {commit}{' with uncommitted changes to the sources' if changed else ''}, "
            f"on {cores} core{'' if cores == 1 else 's'}.")
