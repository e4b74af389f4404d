#!/usr/bin/env python3
"""Run one command and record its output, exit status and commit in a Markdown file, failures too."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    head = result.stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def record(title, command, output, status, head):
    shown = " ".join(command)
    verdict = "finished with exit status 0" if status == 0 else f"FAILED with exit status {status}"
    return (f"# {title}\n\n"
            f"Recorded by tools/record_run.py from `{shown}` at commit {head}. The run {verdict}.\n\n"
            f"```\n{output.rstrip()}\n```\n")


def main(argv):
    if len(argv) < 4 or "--" not in argv or argv.index("--") != 3 or len(argv) == 4:
        print("usage: record_run.py RECORD TITLE -- COMMAND ...", file=sys.stderr)
        return 2
    path, title, command = Path(argv[1]), argv[2], argv[4:]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output, status = result.stdout + result.stderr, result.returncode
    except OSError as error:
        output, status = f"could not start: {error}", 127
    path.write_text(record(title, command, output, status, commit()))
    print(f"{path}: exit status {status}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
