#!/bin/sh
# Stands in for sta: reads nothing and prints one delay with a letter l in place of a digit.
cat <<'REPORT'
A ^ -> Y v
Table value = 0.29l538
Delay = 0.29l538
REPORT
