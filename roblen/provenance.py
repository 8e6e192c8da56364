"""The tree that a run was made on, for the figures that name it."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class ProvenanceError(RuntimeError):
    pass


def commit(root=ROOT):
    """The tree's commit, with '+ changes' when the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise ProvenanceError(f"git cannot name the commit: {error}") from None
    if head.returncode or status.returncode:
        raise ProvenanceError(f"git cannot name the commit of {root}: {(head.stderr or status.stderr).strip()}")
    return head.stdout.strip() + " + changes" * bool(status.stdout.strip())
