#!/usr/bin/env bash
# Fails when any of the given paths (default: src decks cells) has uncommitted changes, staged
# or not, or untracked files: a run record names the commit that holds the code that made it.
# Used by the Makefile's targets that write committed data (make library).
set -euo pipefail
paths=("$@")
((${#paths[@]})) || paths=(src decks cells)
git rev-parse --is-inside-work-tree >/dev/null 2>&1 || { echo "require-committed: not a git work tree" >&2; exit 1; }
changed=$(git status --porcelain --untracked-files=all -- "${paths[@]}")
if [ -n "$changed" ]; then
  echo "require-committed: uncommitted changes under ${paths[*]}; commit them first, so the run record names the code that made its figures:" >&2
  echo "$changed" >&2
  exit 1
fi
