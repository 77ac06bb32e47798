"""tools/provenance: the commit a figure's run names, read from git; no git, no stamp."""
import subprocess

import pytest

from olswapdac.tools import provenance


def _repo(tmp_path):
    g = lambda *a: subprocess.run(["git", "-C", str(tmp_path), *a], check=True, capture_output=True)
    g("init", "-q")
    g("config", "user.email", "t@example.invalid")
    g("config", "user.name", "t")
    (tmp_path / "a.txt").write_text("1\n")
    g("add", "a.txt")
    g("commit", "-qm", "one")
    sha = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short=7", "HEAD"], capture_output=True,
                         text=True, check=True).stdout.strip()
    return sha


def test_clean_and_dirty_trees(tmp_path):
    sha = _repo(tmp_path)
    assert provenance.commit(tmp_path) == sha
    assert provenance.is_commit_text(sha)
    (tmp_path / "new.txt").write_text("untracked files do not make a tree dirty\n")
    assert provenance.commit(tmp_path) == sha
    (tmp_path / "a.txt").write_text("2\n")
    assert provenance.commit(tmp_path) == sha + " + local changes"
    assert provenance.is_commit_text(sha + " + local changes")
    s = provenance.stamp("olswapdac hand", tmp_path)
    assert s == f"Made by `olswapdac hand` at commit {sha} + local changes."


def test_no_checkout_no_stamp(tmp_path):
    with pytest.raises(provenance.NoProvenance):
        provenance.commit(tmp_path)
    with pytest.raises(ValueError):
        provenance.stamp("  ", tmp_path)


@pytest.mark.parametrize("bad", ["", "abc123", "945CD1E", "945cd1e+ local changes", "945cd1e (dirty)", "g45cd1e"])
def test_commit_text_refuses_what_is_no_commit(bad):
    assert not provenance.is_commit_text(bad)
