"""Run a long command and echo the progress lines that its simulator logs write meanwhile."""

import argparse
import glob
import subprocess
import sys
import time

MARK = "progress:"


def new_lines(pattern, seen):
    """Progress lines of the logs matching pattern that were not printed yet; seen maps a log to its line count."""
    found = []
    for path in sorted(glob.glob(pattern)):
        try:
            with open(path, errors="replace") as stream:
                lines = stream.read().splitlines()
        except OSError:
            continue
        found += [line.strip() for line in lines[seen.get(path, 0):] if line.lstrip().startswith(MARK)]
        seen[path] = len(lines)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--watch", required=True, help="glob of the log files to follow")
    parser.add_argument("--every", type=float, default=10.0, help="seconds between looks at the logs")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the command, after --")
    arguments = parser.parse_args(argv)
    command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
    if not command:
        parser.error("no command to run")
    seen = {}
    process = subprocess.Popen(command)
    while process.poll() is None:
        time.sleep(arguments.every)
        for line in new_lines(arguments.watch, seen):
            print(line, flush=True)
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
