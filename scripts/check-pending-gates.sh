#!/usr/bin/env bash
# An accuracy gate never stands on the pending list (architecture §8.2): a row of signoff/pending
# whose key starts with project:gate: may only say that its gate is not built yet. Fails, naming
# the line, on such a row whose reason does not begin with "not built yet", on a key without a
# reason, and on a missing or unreadable file. Usage: check-pending-gates.sh [PENDING_FILE]
set -euo pipefail
file=${1:-signoff/pending}
[ -r "$file" ] || { echo "check-pending-gates: cannot read $file" >&2; exit 1; }
bad=0
n=0
while IFS= read -r line || [ -n "$line" ]; do
  n=$((n + 1))
  case "$line" in ''|'#'*) continue ;; esac
  key=${line%%[[:space:]]*}
  case "$key" in project:gate:*) ;; *) continue ;; esac
  reason=$(printf '%s' "${line#"$key"}" | sed -e 's/^[[:space:]]*//')
  case "$reason" in
    "not built yet"*) ;;
    *) echo "check-pending-gates: $file:$n: $key: an accuracy gate stands on the list with a reason other than \"not built yet\": ${reason:-(none)}" >&2
       bad=1 ;;
  esac
done < "$file"
exit $bad
