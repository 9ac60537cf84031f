# Steps shared by the recorded runs outside CI; source it from the project's root.

# The tree a report was made on
tree_name() {
    local commit
    commit=$(git rev-parse --short HEAD 2>/dev/null || echo unknown)
    if git diff --quiet HEAD 2>/dev/null && [ -z "$(git status --porcelain --untracked-files=no 2>/dev/null)" ]; then
        echo "commit $commit"
    else
        echo "the work tree of $(date -u +%Y-%m-%d), commit $commit with uncommitted changes"
    fi
}

# One signoff sim run, appended to a report with signoff's own table
# Usage: record_run REPORT TITLE FOLDER COMMAND...
record_run() {
    local report=$1 title=$2 folder=$3
    shift 3
    echo "== $*"
    local start status wall
    start=$(date +%s)
    "$@" > "$folder.log" 2>&1
    status=$?
    wall=$(( $(date +%s) - start ))
    {
        echo
        echo "## $title"
        echo
        echo "\`$*\` exited with status $status after $wall s."
        echo
        if [ -f "$folder/spec/table.md" ]; then
            cat "$folder/spec/table.md"
        else
            echo "No table was written; the run's log is $folder.log."
        fi
    } >> "$report"
    return $status
}
