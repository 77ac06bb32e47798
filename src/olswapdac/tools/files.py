"""Run folders, cache keys and atomic writes."""
from __future__ import annotations

import hashlib
import os
from pathlib import Path

from olswapdac import pdk


def content_key(*parts: str) -> str:
    """A cache key of the exact text that produced a result, with the kit version: 16 hex digits."""
    h = hashlib.sha256(pdk.kit_version().encode())
    for t in parts:
        h.update(b"\0" + t.encode())
    return h.hexdigest()[:16]


def write_atomic(path: Path, text: str) -> Path:
    """Write a cache file so that a parallel worker never reads it half-written."""
    tmp = path.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path


def repo_root() -> Path:
    return Path(__file__).resolve().parents[3]


def build_dir(*parts: str) -> Path:
    """Run output lives under build/ (ignored by git); OLSWAPDAC_BUILD moves it."""
    base = Path(os.environ.get("OLSWAPDAC_BUILD", repo_root() / "build"))
    d = base.joinpath(*parts)
    d.mkdir(parents=True, exist_ok=True)
    return d
