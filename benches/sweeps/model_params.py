"""The commit that a sweep's result names."""

import subprocess
from pathlib import Path


def commit():
    """Short hash of HEAD, marked when tracked files differ from it."""
    root = Path(__file__).resolve().parents[2]
    done = subprocess.run(["git", "describe", "--always", "--dirty=+changes"], cwd=root,
                          capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"
