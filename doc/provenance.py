"""Commit that a run or a generated document comes from"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATED = ("doc/datasheet.md", "doc/datasheet_*.png", "doc/sweep_*.csv", "doc/sweep_*.png")


def commit():
    """The commit, marked dirty when a tracked file other than the generated documents has changed."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "."] + [
        f":!{pattern}" for pattern in GENERATED], capture_output=True, text=True, cwd=ROOT)
    if head.returncode or changed.returncode:
        return "unknown"
    return head.stdout.strip() + ("-dirty" if changed.stdout.strip() else "")


if __name__ == "__main__":
    print(commit())
    sys.exit(0)
