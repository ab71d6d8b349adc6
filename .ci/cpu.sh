# User plus system seconds of every finished child of the calling shell, for .ci/run. The builtin
# writes to a file because in a pipe or a command substitution it would report a subshell's children.
child_cpu() {
    mkdir -p build
    times > build/ci_cpu.txt
    tail -n 1 build/ci_cpu.txt | awk '{
        total = 0
        for (i = 1; i <= 2; i++) {
            split($i, part, "m")
            total += part[1] * 60 + part[2]
        }
        printf "%.0f\n", total
    }'
}
