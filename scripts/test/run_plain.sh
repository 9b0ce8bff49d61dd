#!/usr/bin/env bash
# Stands in for run_check.sh (make CHECK=scripts/test/run_plain.sh ...) where a damage case runs a family
# of checks through their own make rules over a damaged copy of their input: each check's command runs
# as it is, its output and exit status passed on and nothing recorded, so that the sub-make fails when
# one of them fails.
# usage: run_plain.sh STAGE ITEM -- COMMAND...
shift 3 && exec "$@"
