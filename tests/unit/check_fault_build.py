#!/usr/bin/env python3
"""A fault copy's build may compile only the sources that its patch touches, and must take the rest from ccache."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path, PurePosixPath

HITS = {"direct_cache_hit", "preprocessed_cache_hit"}
SOURCES = {".c", ".cc", ".cpp", ".cxx"}
HEADERS = {".h", ".hh", ".hpp", ".hxx", ".inc", ".ipp", ".tpp"}


class Failure(Exception):
    pass


def counter_names():
    if not shutil.which("ccache"):
        raise Failure("ccache is not on PATH")
    done = subprocess.run(["ccache", "--print-stats"], capture_output=True, text=True)
    if done.returncode:
        raise Failure(f"ccache --print-stats exited with {done.returncode}: {done.stderr.strip()}")
    return {line.split("\t")[0] for line in done.stdout.splitlines() if line}


def touched_files(patch):
    if not patch.is_file():
        raise Failure(f"patch {patch} does not exist")
    touched, previous = [], ""
    for line in patch.read_text(errors="replace").splitlines():
        if line.startswith("+++ ") and previous.startswith("--- "):
            name = line[4:].split("\t")[0]
            if not name.startswith("b/"):
                raise Failure(f"patch {patch}: '{line}' names no b/ file, so the check cannot tell what it touches")
            touched.append(name[2:])
        previous = line
    if not touched:
        raise Failure(f"patch {patch} touches no file")
    return touched


def read_stats(log, names):
    if not log.is_file():
        raise Failure(f"stats log {log} does not exist")
    records = []
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if line.startswith("# ") and line[2:].strip():
            records.append((line[2:].strip(), []))
        elif line in names and records:
            records[-1][1].append(line)
        else:
            raise Failure(f"stats log {log} line {number}: cannot parse '{line}'")
    if not records:
        raise Failure(f"stats log {log} is empty")
    for source, counters in records:
        if not counters:
            raise Failure(f"stats log {log}: the record of {source} has no counters")
    return records


def allowed_sources(touched):
    headers = [name for name in touched if PurePosixPath(name).suffix in HEADERS]
    if headers:
        raise Failure(f"the patch touches {', '.join(headers)}, which is compiled only where it is included, "
                      "so the check cannot tell which objects may miss the cache")
    return [PurePosixPath(name).parts for name in touched if PurePosixPath(name).suffix in SOURCES]


def judge(records, touched):
    allowed = allowed_sources(touched)

    # A record without a hit counts as compiled, whatever ccache says kept it from the cache.
    compiled = [(source, counters) for source, counters in records if not HITS & set(counters)]
    problems = []
    for source, counters in compiled:
        parts = PurePosixPath(source).parts
        if not any(parts[-len(name):] == name for name in allowed):
            problems.append(f"{source} missed the cache ({counters[0]}), but the patch does not touch it")
    if problems:
        raise Failure(f"the build compiled {len(compiled)} of {len(records)} sources, where the patch allows "
                      f"{len(allowed)}: " + "; ".join(problems))
    sources = sorted({source for source, _ in compiled})
    return f"compiled {', '.join(sources) or 'nothing'}, cache hits {len(records) - len(compiled)}, misses {len(compiled)}"


def copy_checkout(source, tree):
    top = subprocess.run(["git", "-C", source, "rev-parse", "--show-toplevel"], capture_output=True, text=True)
    if top.returncode:
        raise Failure(f"source {source} is not a git checkout: {top.stderr.strip()}")
    if Path(top.stdout.strip()).resolve() != source:
        raise Failure(f"source {source} is inside the git checkout {top.stdout.strip()}, not its root")

    # Files that git neither tracks nor ignores go into the copy too, as they go into signoff's, so that a
    # new file that tests/CMakeLists.txt includes is there before it is added. A tracked file deleted
    # from the working tree stays out.
    listed = subprocess.run(["git", "-C", source, "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                            capture_output=True, text=True, check=True)
    for name in listed.stdout.split("\0"):
        path = source / name
        if not name or not (path.exists() or path.is_symlink()):
            continue
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(path, tree / name, follow_symlinks=False)


def build_in_copy(arguments):
    names = counter_names()
    source = arguments.source.resolve()
    folder = arguments.folder.resolve()
    if folder == source or source.is_relative_to(folder):
        raise Failure(f"folder {folder} holds the source {source}, and the check empties its folder")
    touched = touched_files(arguments.patch)
    allowed_sources(touched)

    shutil.rmtree(folder, ignore_errors=True)
    tree = folder / "tree"
    tree.mkdir(parents=True)
    copy_checkout(source, tree)

    patched = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", arguments.patch.resolve()],
                             cwd=tree, capture_output=True, text=True)
    if patched.returncode:
        raise Failure(f"patch {arguments.patch} does not apply: {(patched.stdout + patched.stderr).strip()}")

    # signoff's Python puts LC_CTYPE in the environment of every build it starts.
    log = folder / "stats.log"
    environment = os.environ | {"LC_CTYPE": "C.UTF-8", "CCACHE_STATSLOG": str(log)}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "build.log", "w") as output:
        built = subprocess.run(["bash", "-eo", "pipefail", "-c", arguments.build], cwd=tree, env=environment,
                               stdout=output, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if built.returncode:
        tail = (folder / "build.log").read_text(errors="replace").splitlines()[-10:]
        raise Failure(f"the build exited with {built.returncode}, and {folder / 'build.log'} ends with\n" + "\n".join(tail))

    return f"{judge(read_stats(log, names), touched)}, CPU {seconds:.1f} s"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", type=Path, help="git checkout to copy")
    parser.add_argument("--patch", type=Path, help="patch for patch -p1")
    parser.add_argument("--build", help="shell line run in the copy's root")
    parser.add_argument("--folder", type=Path, help="run folder, emptied first")
    parser.add_argument("--stats", type=Path, help="judge this stats log alone, with no copy and no build")
    parser.add_argument("--touched", nargs="+", default=[], help="with --stats, the files the patch touches")
    arguments = parser.parse_args()

    try:
        if arguments.stats:
            if not arguments.touched:
                parser.error("--stats needs --touched")
            verdict = judge(read_stats(arguments.stats, counter_names()), arguments.touched)
        else:
            if None in (arguments.source, arguments.patch, arguments.build, arguments.folder):
                parser.error("give --source, --patch, --build and --folder, or --stats and --touched")
            verdict = build_in_copy(arguments)
    except Failure as failure:
        print(f"FAIL {failure}")
        return 1
    print(f"PASS {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
