#!/usr/bin/env python3
# ==================================================================================================
# run_stamp.py  Commit, date and command of a run
# ==================================================================================================
"""usage: run_stamp.py FOLDER COMMAND

Writes FOLDER/stamp.txt before a run, from the checked-out tree."""
import datetime
import os
import re
import subprocess
import sys

NAME = "stamp.txt"
KEYS = ["commit", "tree", "date", "command"]


class StampError(Exception):
    pass


def git(*words):
    try:
        done = subprocess.run(["git", *words], capture_output=True, text=True)
    except OSError as error:
        raise StampError(f"git: {error.strerror}") from None
    if done.returncode:
        raise StampError(f"git {' '.join(words)}: {done.stderr.strip() or 'failed'}")
    return done.stdout


def write(folder, command, now=None):
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line for line in git("status", "--porcelain").splitlines() if line.strip()]
    tree = f"dirty, {len(changed)} changed" if changed else "clean"
    now = now or datetime.datetime.now(datetime.timezone.utc)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, NAME)
    with open(path, "w") as stream:
        stream.write(f"commit = {commit}\ntree = {tree}\ndate = {now:%Y-%m-%d %H:%M} UTC\n"
                     f"command = {command}\n")
    return path


def read(folder):
    """{commit, tree, date, command} of the run in the folder."""
    path = os.path.join(folder, NAME)
    try:
        with open(path) as stream:
            lines = [line.rstrip("\n") for line in stream if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise StampError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    stamp = {}
    for number, line in enumerate(lines, 1):
        key, equals, value = line.partition(" = ")
        if not equals or key not in KEYS or key in stamp or not value.strip():
            raise StampError(f"{path}:{number}: not a stamp line: {line!r}")
        stamp[key] = value.strip()
    if list(stamp) != KEYS:
        raise StampError(f"{path}: holds {', '.join(stamp) or 'nothing'}, not {', '.join(KEYS)}")
    if not re.fullmatch(r"[0-9a-f]{7,40}", stamp["commit"]):
        raise StampError(f"{path}: commit {stamp['commit']!r} is no hash")
    if not re.fullmatch(r"clean|dirty, \d+ changed", stamp["tree"]):
        raise StampError(f"{path}: tree {stamp['tree']!r} is neither clean nor dirty")
    if not re.fullmatch(r"\d{4}-\d\d-\d\d \d\d:\d\d UTC", stamp["date"]):
        raise StampError(f"{path}: date {stamp['date']!r} is not YYYY-MM-DD HH:MM UTC")
    stamp["day"] = stamp["date"][:10]
    return stamp


def words(stamp):
    """The run in a sentence's words: `make curves` at commit 1d41d9a (clean tree) on 2026-12-23."""
    tree = "clean tree" if stamp["tree"] == "clean" else "uncommitted changes"
    return f"`{stamp['command']}` at commit {stamp['commit']} ({tree}) on {stamp['day']}"


def main(argv):
    if len(argv) != 3 or not argv[2].strip():
        sys.exit(__doc__)
    try:
        write(argv[1], argv[2])
    except (StampError, OSError) as error:
        sys.exit(f"run_stamp: error: {error}")


if __name__ == "__main__":
    main(sys.argv)
