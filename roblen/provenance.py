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


def main(argv=None):
    """Writes the command and the tree's commit of a run beside its results."""
    import argparse
    import json
    import sys

    parser = argparse.ArgumentParser(prog="python -m roblen.provenance")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--out", required=True, help="JSON file to write")
    args = parser.parse_args(argv)
    try:
        record = {"generated_by": "roblen/provenance.py", "command": args.command, "commit": commit()}
        Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    except (ProvenanceError, OSError) as error:
        print(f"roblen provenance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
