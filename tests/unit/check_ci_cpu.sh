#!/usr/bin/env bash
# .ci/cpu.sh against children of known CPU: two busy seconds, and two seconds asleep
set -euo pipefail
source "$1/.ci/cpu.sh"
mkdir -p "$2"
cd "$2"

busy() {
    python3 -c 'import time
start = time.process_time()
while time.process_time() - start < 2.0:
    pass'
}

child_cpu > start.txt
busy
child_cpu > busy.txt
sleep 2
child_cpu > asleep.txt

busy_seconds=$(($(cat busy.txt) - $(cat start.txt)))
asleep_seconds=$(($(cat asleep.txt) - $(cat busy.txt)))
echo "busy child: $busy_seconds s CPU, sleeping child: $asleep_seconds s CPU"
if [ "$busy_seconds" -ne 2 ] || [ "$asleep_seconds" -ne 0 ]; then
    echo "FAIL expected 2 s for the busy child and 0 s for the sleeping one"
    exit 1
fi
echo PASS
