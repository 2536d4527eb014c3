#!/bin/sh
# Run a command, printing the lines that its bench appends to a progress file while it runs.
# Usage: sh scripts/progress.sh PROGRESS_FILE COMMAND [ARGUMENT ...]
if [ $# -lt 2 ]; then
    echo "progress: usage: sh scripts/progress.sh PROGRESS_FILE COMMAND [ARGUMENT ...]" >&2
    exit 2
fi
file=$1
shift
rm -f "$file"
output=$(mktemp)
"$@" >"$output" 2>&1 &
pid=$!
shown=0

show() {
    [ -f "$file" ] || return 0
    lines=$(wc -l <"$file")
    if [ "$lines" -gt "$shown" ]; then
        sed -n "$((shown + 1)),${lines}p" "$file"
        shown=$lines
    fi
}

while kill -0 "$pid" 2>/dev/null; do
    sleep 5
    show
done
wait "$pid"
status=$?
show
cat "$output"
rm -f "$output"
exit "$status"
