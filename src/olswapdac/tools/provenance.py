"""Which run made a figure: the command and the commit of the tree it ran on.

Every generated doc and every `run:` of the open list names both, so a figure can be made again. The
commit is git's short hash of HEAD, followed by " + local changes" when tracked files differ from it
(the figure then came from a tree no commit holds). A tree that is not a git checkout, or a git that
cannot answer, raises: a figure without its run is never written.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from olswapdac.tools.files import repo_root

DIRTY = " + local changes"
# what a recorded commit looks like: a short or full hash, optionally marked dirty
COMMIT_RE = re.compile(r"^[0-9a-f]{7,40}(" + re.escape(DIRTY) + r")?$")


class NoProvenance(RuntimeError):
    """The commit of the tree cannot be read (no git, not a checkout)."""


def _git(root: Path, *args: str) -> str:
    try:
        p = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise NoProvenance(f"git {' '.join(args)} could not run in {root}: {e}") from None
    if p.returncode != 0:
        raise NoProvenance(f"git {' '.join(args)} failed in {root}: {p.stderr.strip()}")
    return p.stdout


def commit(root: Path | None = None) -> str:
    """'abc1234' or 'abc1234 + local changes' for the tree at root (default: this checkout)."""
    root = Path(root or repo_root())
    sha = _git(root, "rev-parse", "--short=7", "HEAD").strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}", sha):
        raise NoProvenance(f"git rev-parse gave {sha!r}, not a commit")
    dirty = _git(root, "status", "--porcelain", "--untracked-files=no").strip()
    return sha + (DIRTY if dirty else "")


def stamp(command: str, root: Path | None = None) -> str:
    """One line for a generated doc: the command that made it and the commit it ran on."""
    if not command.strip():
        raise ValueError("a stamp names the command that made the figures")
    return f"Made by `{command.strip()}` at commit {commit(root)}."


def is_commit_text(text: str) -> bool:
    return bool(COMMIT_RE.match(str(text)))
