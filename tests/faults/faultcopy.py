"""Planted faults as patches on a copy of the project.

Each planted fault (and each LVS damage) is a patch file in tests/faults/<block>/<name>.patch. A test
copies the project's working tree (every file git tracks or would track, as it is on disk, without
build/ and the venv) into a folder of its own, applies the patch there with `git apply`, and runs the
ordinary commands from the copy: `python -m olswapdac ...` with the copy's src/ first on the path and
the copy's own build folder. What a command held comes back through `--checks` (every datasheet check,
with its verdict and condition) and, for `olswapdac layout`, the run folder's result.json (every check
of the layout flow). The product holds no switch for any of it.

A patch's first lines (before its first `diff --git`) say that it is a deliberate test bug, what it
breaks and which check must catch it (patch_header reads them).
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FAULTS = Path(__file__).resolve().parent
HEADER_KEYS = ("deliberate test bug", "breaks:", "caught by:")


class PatchDoesNotApply(AssertionError):
    """A fault's patch no longer applies to the project: its test fails by the patch's name."""


class CopyRunFailed(AssertionError):
    """A command in a copy gave no result (crash, bad arguments, no --checks file): never a pass."""


def patches() -> list[Path]:
    """Every patch of the folder, the fixed list of planted faults and damages, in name order."""
    return sorted(FAULTS.glob("*/*.patch"))


def name_of(patch: Path) -> str:
    """'<block>/<name>' of a patch file."""
    return f"{patch.parent.name}/{patch.stem}"


def patch_of(name: str) -> Path:
    p = FAULTS / f"{name}.patch"
    if not p.is_file():
        raise FileNotFoundError(f"no patch {name}: {p} is missing")
    return p


def patch_header(patch: Path) -> str:
    """The text above the patch's first diff: what the bug is, what it breaks, which check catches it."""
    text = patch.read_text()
    i = text.find("diff --git ")
    if i < 0:
        raise ValueError(f"{patch}: no `diff --git` section: not a patch")
    return text[:i]


def tree_files(root: Path | None = None) -> list[str]:
    """The working tree's files as git sees them (tracked, and untracked but not ignored), relative;
    the ones deleted on disk left out."""
    root = root or ROOT
    out = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=root,
                         capture_output=True, check=True).stdout.decode()
    return sorted({f for f in out.split("\0") if f and (root / f).is_file()})


def make_copy(dest: Path, root: Path | None = None) -> Path:
    """A copy of the working tree in dest (which must not exist yet)."""
    root = root or ROOT
    if dest.exists():
        raise FileExistsError(f"{dest}: a copy goes into a new folder")
    for f in tree_files(root):
        d = dest / f
        d.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / f, d)
    return dest


def apply(copy: Path, patch: Path) -> None:
    """Apply patch to the copy; a patch that does not apply cleanly fails by its name."""
    for check in (["--check"], []):
        p = subprocess.run(["git", "apply", *check, "--whitespace=nowarn", str(patch.resolve())], cwd=copy,
                           capture_output=True, text=True)
        if p.returncode != 0:
            raise PatchDoesNotApply(f"planted fault {name_of(patch)} no longer applies to the project: "
                                    f"{p.stderr.strip()}")


@dataclass
class Result:
    """One command run in a copy: its arguments, exit code, output and the checks it held."""
    argv: list[str]
    exit: int
    out: str
    checks: list[dict] = field(default_factory=list)

    def check(self, rid: str, block: str | None = None) -> dict:
        """The one check of that row the command held (fails when there is none or more than one)."""
        cs = [c for c in self.checks if c["rid"] == rid and (block is None or c["block"] == block)]
        if len(cs) != 1:
            raise AssertionError(f"{' '.join(self.argv)}: {len(cs)} check(s) of row {rid}, not one:\n{self.out[-3000:]}")
        return cs[0]


class Copy:
    """A patched copy of the project in its own folder, with its own build folder."""

    def __init__(self, folder: Path, patch: Path | None):
        self.folder = Path(folder)
        self.patch = patch
        make_copy(self.folder)
        # a repository of its own, so that what the ordinary commands stamp (provenance) names the copy's
        # own commit, with "+ local changes" once the patch is applied
        git = ["git", "-c", "user.name=olswapdac tests", "-c", "user.email=tests@olswapdac.invalid",
               "-c", "commit.gpgsign=false"]
        for cmd in (["init", "-q"], ["add", "-A"], ["commit", "-q", "-m", "copy of the working tree"]):
            subprocess.run(git + cmd, cwd=self.folder, check=True, capture_output=True)
        if patch is not None:
            apply(self.folder, patch)
        self.build = self.folder / "build"
        self.runs = 0

    def env(self, jobs: int = 1) -> dict:
        e = dict(os.environ)
        e["PYTHONPATH"] = str(self.folder / "src") + (os.pathsep + e["PYTHONPATH"] if e.get("PYTHONPATH") else "")
        e["OLSWAPDAC_BUILD"] = str(self.build)
        e["OLSWAPDAC_JOBS"] = str(jobs)
        e.pop("OLSWAPDAC_BLOCKS", None)
        return e

    def run(self, argv: list[str], jobs: int = 1) -> Result:
        """`python -m olswapdac <argv>` from the copy; the checks it held come back as data. A run that
        gives no checks file (a crash, a refused argument) raises: it is never a pass."""
        self.runs += 1
        out = self.folder / f"checks_{self.runs}.json"
        cmd = [sys.executable, "-m", "olswapdac", "--checks", str(out), *argv]
        p = subprocess.run(cmd, cwd=self.folder, env=self.env(jobs), capture_output=True, text=True)
        text = p.stdout + p.stderr
        if not out.is_file():
            raise CopyRunFailed(f"{self.name}: `olswapdac {' '.join(argv)}` gave no result (exit {p.returncode}):\n"
                                f"{text[-3000:]}")
        got = json.loads(out.read_text())
        pkg = Path(got["package"]).resolve()
        if self.folder.resolve() not in pkg.parents:
            raise CopyRunFailed(f"{self.name}: the command ran the package at {pkg}, not the copy's")
        if got["exit"] != p.returncode:
            raise CopyRunFailed(f"{self.name}: exit code {p.returncode}, checks file says {got['exit']}")
        return Result(list(argv), p.returncode, text, got["checks"])

    def refused(self, argv: list[str], says: str, jobs: int = 1) -> Result:
        """`python -m olswapdac <argv>` from the copy, which must refuse its reading: exit 2 (bad input), no
        checks file, no traceback and `says` in its output. Anything else raises (a pass, a verdict, a crash
        or another refusal is not this one)."""
        self.runs += 1
        out = self.folder / f"checks_{self.runs}.json"
        cmd = [sys.executable, "-m", "olswapdac", "--checks", str(out), *argv]
        p = subprocess.run(cmd, cwd=self.folder, env=self.env(jobs), capture_output=True, text=True)
        text = p.stdout + p.stderr
        if p.returncode != 2 or out.is_file() or "Traceback" in text or says not in text:
            raise CopyRunFailed(f"{self.name}: `olswapdac {' '.join(argv)}` did not refuse with '{says}' (exit "
                                f"{p.returncode}, checks file {'written' if out.is_file() else 'absent'}):\n"
                                f"{text[-3000:]}")
        return Result(list(argv), p.returncode, text)

    def python(self, code: str) -> dict:
        """`python -c code` from the copy: the JSON of its last output line, which must name the package
        it ran ("package": a module's __file__) inside the copy; anything else raises."""
        p = subprocess.run([sys.executable, "-c", code], cwd=self.folder, env=self.env(), capture_output=True,
                           text=True)
        if p.returncode != 0:
            raise CopyRunFailed(f"{self.name}: python gave no result (exit {p.returncode}):\n{p.stderr[-3000:]}")
        got = json.loads(p.stdout.strip().splitlines()[-1])
        if self.folder.resolve() not in Path(got["package"]).resolve().parents:
            raise CopyRunFailed(f"{self.name}: the figures came from {got['package']}, not the copy")
        return got

    def layout(self, cell: str) -> tuple[Result, dict]:
        """`olswapdac layout <cell>` from the copy and its flow's result.json (every check's verdict)."""
        r = self.run(["layout", cell])
        f = self.build / "layout" / cell / "result.json"
        if not f.is_file():
            raise CopyRunFailed(f"{self.name}: `olswapdac layout {cell}` wrote no {f} (exit {r.exit}):\n{r.out[-3000:]}")
        return r, json.loads(f.read_text())

    @property
    def name(self) -> str:
        return "unpatched copy" if self.patch is None else f"copy with {name_of(self.patch)}"


def run_all(base: Path, plans: dict, jobs: int | None = None) -> dict:
    """plans: name -> fn(copy) -> result, for patch name (or None key 'clean' for no patch). Each gets
    its copy under base and runs in its own thread (each of its commands one process), `jobs` at a time
    (default $OLSWAPDAC_JOBS or 2). Returns name -> fn's result, or the exception it raised."""
    jobs = jobs or int(os.environ.get("OLSWAPDAC_JOBS", "2") or 2)

    def one(item):
        name, fn = item
        try:
            c = Copy(base / name.replace("/", "_"), None if name == "clean" else patch_of(name))
            return name, fn(c)
        except Exception as e:          # noqa: BLE001 - handed to the test that owns the fault
            return name, e
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return dict(ex.map(one, plans.items()))


def result(results: dict, name: str):
    """A fault's result from run_all, re-raising what its run raised (so the test fails by its name)."""
    r = results[name]
    if isinstance(r, BaseException):
        raise r
    return r


def pytest_in(copy: Copy, nodeids: list[str]) -> dict:
    """`python -m pytest <nodeids>` from the copy (its tests against its patched package): nodeid ->
    'passed' | 'failed' | 'error' | 'skipped', read from the run's JUnit report; a run that writes no
    report raises."""
    import xml.etree.ElementTree as ET
    copy.runs += 1
    rep = copy.folder / f"junit_{copy.runs}.xml"
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"--junitxml={rep}",
                        *nodeids], cwd=copy.folder, env=copy.env(), capture_output=True, text=True)
    if not rep.is_file():
        raise CopyRunFailed(f"{copy.name}: pytest wrote no report (exit {p.returncode}):\n{(p.stdout + p.stderr)[-3000:]}")
    out = {}
    for tc in ET.parse(rep).getroot().iter("testcase"):
        f = tc.get("file") or (tc.get("classname", "").replace(".", "/") + ".py")
        nid = f"{f}::{tc.get('name')}"
        kinds = {c.tag for c in tc}
        out[nid] = ("failed" if "failure" in kinds else "error" if "error" in kinds else
                    "skipped" if "skipped" in kinds else "passed")
    if not out:
        raise CopyRunFailed(f"{copy.name}: pytest ran no test of {nodeids}:\n{(p.stdout + p.stderr)[-3000:]}")
    return out
