import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "python"))
import datasheet_table  # noqa: E402

COMMITTED = 1_700_000_000
IDENTITY = {
    "GIT_AUTHOR_NAME": "bench", "GIT_AUTHOR_EMAIL": "bench@example.com",
    "GIT_AUTHOR_DATE": f"@{COMMITTED} +0000",
    "GIT_COMMITTER_NAME": "bench", "GIT_COMMITTER_EMAIL": "bench@example.com",
    "GIT_COMMITTER_DATE": f"@{COMMITTED} +0000",
}

# sha-1 of the commit that the fixture makes, a .gitignore of "build/" with these names and dates
HASH = "a1c148f"


@pytest.fixture
def project(tmp_path, monkeypatch):
    for name in ("GIT_DIR", "GIT_WORK_TREE", "GIT_INDEX_FILE"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    for name, value in IDENTITY.items():
        monkeypatch.setenv(name, value)

    root = tmp_path / "project"
    root.mkdir()
    (root / ".gitignore").write_text("build/\n")

    def git(*arguments):
        subprocess.run(["git", "-c", "commit.gpgsign=false", "-c", "core.autocrlf=false",
                        *arguments], cwd=root, check=True, capture_output=True)

    git("init", "-q")
    git("add", ".gitignore")
    git("commit", "-q", "-m", "start")

    report = root / "build" / "signoff" / "oveq" / "report.json"
    report.parent.mkdir(parents=True)
    report.write_text("{}\n")
    os.utime(report, (COMMITTED + 60, COMMITTED + 60))
    return root, report, git


def test_commit_of_a_clean_tree(project):
    _, report, _ = project
    assert datasheet_table.run_commit(report) == HASH


def test_uncommitted_changes_are_noted(project):
    root, report, _ = project
    (root / ".gitignore").write_text("build/\n*.raw\n")
    assert datasheet_table.run_commit(report) == f"{HASH} (uncommitted changes in the tree)"


def test_untracked_file_is_noted(project):
    root, report, _ = project
    (root / "extra.toml").write_text("")
    assert datasheet_table.run_commit(report) == f"{HASH} (uncommitted changes in the tree)"


def test_commit_after_the_run_fails(project, monkeypatch):
    root, report, git = project
    (root / "notes.txt").write_text("later\n")
    git("add", "notes.txt")
    monkeypatch.setenv("GIT_COMMITTER_DATE", f"@{COMMITTED + 120} +0000")
    git("commit", "-q", "-m", "after the run")
    with pytest.raises(SystemExit, match="HEAD moved to .* after .* was written"):
        datasheet_table.run_commit(report)


def test_stash_after_the_run_keeps_the_commit(project, monkeypatch):
    root, report, git = project
    (root / ".gitignore").write_text("build/\n*.raw\n")
    monkeypatch.setenv("GIT_COMMITTER_DATE", f"@{COMMITTED + 120} +0000")
    git("stash", "-q")
    assert datasheet_table.run_commit(report) == HASH


def test_commit_and_reset_after_the_run_fails(project, monkeypatch):
    root, report, git = project
    monkeypatch.setenv("GIT_COMMITTER_DATE", f"@{COMMITTED + 120} +0000")
    git("commit", "-q", "--allow-empty", "-m", "after the run")
    git("reset", "-q", "--hard", "HEAD~1")
    git("commit", "-q", "--allow-empty", "-m", "another after the run")
    with pytest.raises(SystemExit, match="HEAD moved to .* after .* was written"):
        datasheet_table.run_commit(report)


def test_report_older_than_every_reflog_entry_fails(project):
    _, report, _ = project
    os.utime(report, (COMMITTED - 60, COMMITTED - 60))
    with pytest.raises(SystemExit, match="no reflog entry from before"):
        datasheet_table.run_commit(report)


def test_not_a_repository_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    monkeypatch.delenv("GIT_DIR", raising=False)
    report = tmp_path / "report.json"
    report.write_text("{}\n")
    with pytest.raises(SystemExit, match="git rev-parse --short HEAD failed"):
        datasheet_table.run_commit(report)


def test_repository_without_commit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    monkeypatch.delenv("GIT_DIR", raising=False)
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    report = tmp_path / "report.json"
    report.write_text("{}\n")
    with pytest.raises(SystemExit, match="git rev-parse --short HEAD failed"):
        datasheet_table.run_commit(report)


def test_missing_git_fails(project, monkeypatch):
    _, report, _ = project
    monkeypatch.setenv("PATH", "")
    with pytest.raises(SystemExit, match="cannot run git"):
        datasheet_table.run_commit(report)


def test_missing_report_fails(project):
    root, _, _ = project
    with pytest.raises(SystemExit, match="cannot read"):
        datasheet_table.run_commit(root / "build" / "nowhere.json")


def test_tables_name_the_commit():
    rows = {"power": {"name": "power", "figure": "midband.power_mw", "max": 0.5, "unit": "mW"}}
    values = {"power": [("tt", 0.22)]}
    status = {"power": "met"}
    run = "signoff run signoff/oveq.toml"
    text = datasheet_table.table(rows, values, status, run, HASH)
    assert text.splitlines()[0] == (".. generated by python/datasheet_table.py from the values of "
                                    f"{run} at commit {HASH}; do not edit")
    assert f".. list-table:: Values of {run} at commit {HASH}" in text.splitlines()
    lines = datasheet_table.markdown(rows, values, status, run, HASH).splitlines()
    assert lines[-1] == f"Values of `{run}` at commit {HASH}."
    assert lines[2] == "| power | <= 0.5 mW | 0.22 | 0.22 | met | transistors, extracted core |"
