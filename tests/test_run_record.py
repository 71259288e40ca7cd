import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "gilbert"))
import run_record  # noqa: E402
from run_record import RecordError  # noqa: E402


@pytest.fixture
def repository(tmp_path):
    def git(*arguments):
        subprocess.run(["git", *arguments], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "a.txt").write_text("a\n")
    git("add", "a.txt")
    git("-c", "user.name=test", "-c", "user.email=test@example.invalid", "commit", "-qm", "a")
    return tmp_path


def test_a_finished_run_reads_back_with_its_commit_and_changes(repository, tmp_path):
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=repository, capture_output=True, text=True).stdout.strip()
    (repository / "a.txt").write_text("changed\n")
    path = tmp_path / "build" / "run.json"
    record = run_record.start(path, ["signoff", "run", "x.toml"], root=repository, samples=300)
    run_record.end(path, record, 1)
    found = run_record.read(path)
    assert found["commit"] == commit and found["changes"] == [" M a.txt"]
    assert found["exit"] == 1 and found["samples"] == 300 and found["started"] <= found["ended"]


def test_a_run_that_did_not_end_fails(repository, tmp_path):
    path = tmp_path / "run.json"
    run_record.start(path, ["make", "mc"], root=repository)
    with pytest.raises(RecordError, match="has not ended"):
        run_record.read(path)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(RecordError, match="not recorded"):
        run_record.read(tmp_path / "run.json")
    (tmp_path / "run.json").write_text('{"command": ["make"], "commit": "f25a')
    with pytest.raises(RecordError, match="cannot be read"):
        run_record.read(tmp_path / "run.json")
    (tmp_path / "run.json").write_text(json.dumps({"command": ["make"], "started": "2026-01-01T00:00:00"}))
    with pytest.raises(RecordError, match="has no commit, changes, ended, exit"):
        run_record.read(tmp_path / "run.json")


def test_outside_a_repository_nothing_is_recorded(tmp_path):
    with pytest.raises(RecordError, match="git cannot give the commit"):
        run_record.start(tmp_path / "run.json", ["make"], root=tmp_path)
    assert not (tmp_path / "run.json").exists()
