"""Records the commit and configuration of a run in its build folder, when it starts and again when it ends, for the
datasheet, which must not take the commit checked out later for the run's.

    python3 blocks/gilbert/run_record.py build/signoff/gilbert.run.json -- signoff run signoff/gilbert.toml
"""

import datetime
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIELDS = ("command", "commit", "changes", "started", "ended", "exit")


class RecordError(Exception):
    """The tree's commit cannot be read, or a record is missing or garbled."""


def tree(root=ROOT):
    """The commit checked out, and the paths that differ from it as `git status --porcelain` gives them."""
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    if head.returncode or status.returncode or len(head.stdout.strip()) != 40:
        raise RecordError(f"git cannot give the commit of {root}: {(head.stderr or status.stderr).strip()}")
    return head.stdout.strip(), [line for line in status.stdout.splitlines() if line.strip()]


def now():
    return datetime.datetime.now(datetime.timezone.utc).isoformat()


def start(path, command, root=ROOT, **configuration):
    """Writes the record of a run that starts now; configuration holds what the command alone does not say."""
    commit, changes = tree(root)
    record = {"command": list(command), "commit": commit, "changes": changes, "started": now(), "ended": None,
              "exit": None, **configuration}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return record


def end(path, record, code):
    record = record | {"ended": now(), "exit": code}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")
    return record


def read(path):
    """The record of a finished run."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist: the run was not recorded")
    try:
        record = json.loads(path.read_text())
        missing = [field for field in FIELDS if field not in record]
        started = datetime.datetime.fromisoformat(record["started"]) if "started" in record else None
        ended = datetime.datetime.fromisoformat(record["ended"]) if record.get("ended") else None
    except (ValueError, TypeError) as error:
        raise RecordError(f"{path} cannot be read: {error}") from None
    if missing:
        raise RecordError(f"{path} has no {', '.join(missing)}")
    if ended is None or not isinstance(record["exit"], int):
        raise RecordError(f"{path}: the run started at {record['started']} and has not ended, or was stopped")
    if not (isinstance(record["commit"], str) and len(record["commit"]) == 40 and isinstance(record["changes"], list)):
        raise RecordError(f"{path}: the commit or the list of changes is garbled")
    return record | {"started": started, "ended": ended}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or argv[1] != "--":
        print("usage: run_record.py RECORD -- COMMAND ...", file=sys.stderr)
        return 2
    path, command = argv[0], argv[2:]
    try:
        record = start(path, command)
    except RecordError as error:
        print(f"run_record: {error}", file=sys.stderr)
        return 2
    code = subprocess.run(command, cwd=ROOT).returncode
    end(path, record, code)
    return code


if __name__ == "__main__":
    sys.exit(main())
