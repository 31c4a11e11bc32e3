#!/usr/bin/env bash
# Lists every file outside build/ that differs from the last commit, ignored files included,
# each with a hash of its content, so that two lists taken around a run can be compared.
set -euo pipefail
cd "${1:-$(dirname "$0")/../..}"
git rev-parse --is-inside-work-tree > /dev/null

git status --porcelain=v1 -z --ignored --untracked-files=all -- . ':(exclude)build' |
    while IFS= read -r -d '' entry; do
        path=${entry:3}
        # Git lists a nested repository under build/ (the tree tests make some) despite the exclude.
        case $path in build/*) continue ;; esac
        if [ -f "$path" ]; then
            echo "${entry:0:2} $path $(git hash-object -- "$path")"
        else
            echo "${entry:0:2} $path gone"
        fi
    done | LC_ALL=C sort
