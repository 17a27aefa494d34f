"""Shared by the scripts behind the recorded make targets."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def revision():
    """The commit that a run simulates, marked + where the tracked files differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return commit + ("+" if dirty else "")
