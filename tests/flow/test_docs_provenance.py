"""Every figure in docs/ names the run that made it (issue 28, item 4).

A generated doc opens with its generator's stamp (tools.provenance: "Made by `<command>` at commit <hash>"),
whose commit git holds. A hand-written doc names, before each table or fenced block of its section, the
command and the clean commit it was read from. Every PNG in docs/ is linked from a committed doc (docs/*.md or
README.md) whose paragraph around the link names the command that makes it. The project's own words: the
specification is never called by another name, the paper is cited by title and section, not by its file.

Nothing here reads a cache or a build: a check that cannot run (git missing, a doc missing) fails. The
checkers are run on planted text too, both ways (a stamp removed, a link without its generator).
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from olswapdac.tools.files import repo_root

ROOT = repo_root()
DOCS = ROOT / "docs"

# generated docs: the command (its start) their stamp must name
GENERATED = {
    "agreement.md": "python -m olswapdac.model.agree_report --mc ",
    "agreement_extracted.md": "python -m olswapdac.model.agree_report --view extracted ",
    "postlayout_stage.md": "python -m olswapdac.blocks.stage.postlayout ",
    "postlayout_amp.md": "python -m olswapdac.blocks.amp.postlayout",
    "amp_comp_sweep.md": "python -m olswapdac.blocks.amp.diagnostics.miller_cap_sweep ",
}
# not held here: flow/hand.py writes it and names its run itself (tests/flow/test_foundation.py)
NOT_HELD = {"hand_analysis.md"}
# every PNG docs/ may hold, and the command that writes it there
PNG_GENERATORS = {
    "agreement_scatter.png": "python -m olswapdac.model.agree_report",
    "amp_bode.png": "python -m olswapdac.blocks.amp.diagnostics.plots",
    "amp_step.png": "python -m olswapdac.blocks.amp.diagnostics.plots",
    "amp_spectrum.png": "python -m olswapdac.blocks.amp.diagnostics.plots",
    "layout_stage.png": "olswapdac layout stage",
    "layout_stage_detail.png": "olswapdac layout stage",
    "layout_amp.png": "olswapdac layout amp",
    "layout_amp_detail.png": "python -m olswapdac.blocks.amp.layout",
}
# the files of this item that must speak the project's words
OWN_SOURCES = [
    "src/olswapdac/model/agree_report.py",
    "src/olswapdac/blocks/stage/postlayout.py",
    "src/olswapdac/blocks/amp/postlayout.py",
    "src/olswapdac/blocks/amp/diagnostics/miller_cap_sweep.py",
    "src/olswapdac/blocks/amp/diagnostics/parasitic_loop_gain.py",
    "src/olswapdac/blocks/amp/diagnostics/plots.py",
    "src/olswapdac/blocks/amp/diagnostics/cross_checks.py",
    "src/olswapdac/blocks/amp/layout.py",
    "src/olswapdac/flow/layout.py",
    "src/olswapdac/blocks/stage/diagnostics/ripple_coupling.py",
    "src/olswapdac/blocks/stage/diagnostics/charge_bookkeeping.py",
    "tests/flow/test_docs_provenance.py",
    "tests/blocks/stage/test_stage_postlayout.py",
    "tests/blocks/amp/test_amp_postlayout.py",
    "tests/model/test_agree_stage.py",
]

# the stamp of tools.provenance, exactly
STAMP_RE = re.compile(r"^Made by `(?P<cmd>[^`]+)` at commit (?P<sha>[0-9a-f]{7,40})(?P<dirty> \+ local changes)?\.")
# a hand-written doc's run line: a project command in backticks and, later on the line, its commit
RUN_RE = re.compile(r"`(?P<cmd>(?:olswapdac |python -m olswapdac\.|make )[^`]*)`.*? at commit "
                    r"(?P<sha>[0-9a-f]{7,40})(?P<dirty> \+ local changes)?\b")
LINK_RE = re.compile(r"!?\[[^\]]*\]\((?P<target>[^)\s]+)\)")
# the word the project does not use for its specification (assembled, so that this file does not hold it)
OTHER_WORD = re.compile(r"\b" + "b" + "rief" + r"\b", re.IGNORECASE)
PAPER_FILE = re.compile(r"shared/reference|vandeplassche1979|\.pdf\b", re.IGNORECASE)


def git(*args: str) -> subprocess.CompletedProcess:
    """git in the checkout; a git that cannot run raises (the check then fails, never passes)."""
    return subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True, timeout=60)


def commit_exists(sha: str) -> bool:
    p = git("cat-file", "-e", f"{sha}^{{commit}}")
    if p.returncode not in (0, 1, 128):
        raise RuntimeError(f"git cat-file could not answer for {sha}: {p.stderr.strip()}")
    return p.returncode == 0


def tracked(*patterns: str) -> set[str]:
    p = git("ls-files", "--", *patterns)
    if p.returncode != 0:
        raise RuntimeError(f"git ls-files failed: {p.stderr.strip()}")
    return set(p.stdout.split())


def blocks(text: str) -> list[tuple[int, str]]:
    """(first line index, kind) of every table ('table') and fenced block ('fence') of a markdown text."""
    out, fence, prev_table = [], False, False
    for k, ln in enumerate(text.splitlines()):
        s = ln.strip()
        if s.startswith("```"):
            if not fence:
                out.append((k, "fence"))
            fence = not fence
            prev_table = False
            continue
        is_table = not fence and s.startswith("|")
        if is_table and not prev_table:
            out.append((k, "table"))
        prev_table = is_table
    if fence:
        out.append((len(text.splitlines()), "unclosed fence"))
    return out


def _section_start(lines: list[str], k: int) -> int:
    """Index of the heading above line k (0 if none), fenced blocks skipped."""
    fence, start = False, 0
    for i, ln in enumerate(lines[:k]):
        if ln.strip().startswith("```"):
            fence = not fence
        elif not fence and ln.startswith("#"):
            start = i
    return start


def doc_problems(name: str, text: str, generator: str | None, exists=commit_exists) -> list[str]:
    """What a doc lacks. generator: the command a generated doc's stamp must name (None: hand-written)."""
    lines = text.splitlines()
    probs = []
    if not lines:
        return [f"{name}: empty"]
    if generator is not None:
        first_block = min([k for k, _ in blocks(text)] + [k for k, ln in enumerate(lines) if ln.startswith("## ")]
                          + [len(lines)])
        stamps = [(k, m) for k, ln in enumerate(lines) if (m := STAMP_RE.match(ln))]
        if not stamps:
            return [f"{name}: generated, but no 'Made by `...` at commit <hash>.' line"]
        k, m = stamps[0]
        if k > first_block or k > 10:
            probs.append(f"{name}: the stamp (line {k + 1}) is not near the top, before the first table or section")
        if not (m["cmd"] + " ").startswith(generator):
            probs.append(f"{name}: the stamp names `{m['cmd']}`, not its generator `{generator.strip()} ...`")
        if not exists(m["sha"]):
            probs.append(f"{name}: the stamp's commit {m['sha']} is not in git's history")
        return probs
    for k, kind in blocks(text):
        runs = [RUN_RE.search(ln) for ln in lines[_section_start(lines, k):k]]
        runs = [m for m in runs if m]
        if not runs:
            probs.append(f"{name}: the {kind} at line {k + 1} has no line before it in its section naming "
                         f"the command and commit it was read from")
            continue
        for m in runs:
            if m["dirty"]:
                probs.append(f"{name}: line before the {kind} at line {k + 1} names a tree with local changes "
                             f"({m['sha']}): a hand-written figure is read from a clean commit")
            if not exists(m["sha"]):
                probs.append(f"{name}: commit {m['sha']} (before the {kind} at line {k + 1}) is not in git's history")
    return probs


def _paragraph(lines: list[str], k: int) -> str:
    a = k
    while a > 0 and lines[a - 1].strip():
        a -= 1
    b = k
    while b + 1 < len(lines) and lines[b + 1].strip():
        b += 1
    return "\n".join(lines[a:b + 1])


def png_problems(pngs: list[str], docs: dict[str, str], generators: dict[str, str]) -> list[str]:
    """What the PNGs in docs/ lack: a known generator, a link from one of docs ({path relative to the
    checkout: text}) and that generator named in backticks in the link's paragraph."""
    probs = []
    for png in pngs:
        gen = generators.get(png)
        if gen is None:
            probs.append(f"docs/{png}: no generator known (a PNG nothing makes goes)")
            continue
        linked, named = [], False
        for path, text in docs.items():
            lines = text.splitlines()
            for k, ln in enumerate(lines):
                for m in LINK_RE.finditer(ln):
                    target = (Path(path).parent / m["target"].split("#")[0]).as_posix()
                    if target.startswith("./"):
                        target = target[2:]
                    if target != f"docs/{png}":
                        continue
                    linked.append(f"{path}:{k + 1}")
                    spans = re.findall(r"`([^`]+)`", _paragraph(lines, k))
                    named |= any(s == gen or s.startswith(gen + " ") for s in spans)
        if not linked:
            probs.append(f"docs/{png}: linked from no committed doc (docs/*.md, README.md)")
        elif not named:
            probs.append(f"docs/{png}: linked at {', '.join(linked)} without `{gen}` in the link's paragraph")
    return probs


def _docs() -> list[Path]:
    found = sorted(DOCS.glob("*.md"))
    assert found, f"no docs in {DOCS}: nothing to check is a failure"
    return found


# ------------------------------------------------------------------------------------------ the docs
def test_every_generated_doc_exists():
    missing = [n for n in GENERATED if not (DOCS / n).is_file()]
    assert not missing, f"generated docs missing: {missing}"


@pytest.mark.parametrize("doc", [p.name for p in sorted(DOCS.glob("*.md")) if p.name not in NOT_HELD] or ["<none>"])
def test_doc_names_its_runs(doc):
    p = DOCS / doc
    assert p.is_file(), f"docs/{doc} missing"
    probs = doc_problems(doc, p.read_text(), GENERATED.get(doc))
    assert not probs, "\n".join(probs)


def test_every_png_is_linked_with_its_generator():
    pngs = sorted(p.name for p in DOCS.glob("*.png"))
    assert pngs, "no PNG in docs/"
    committed = tracked("docs/*.md", "README.md")
    assert "README.md" in committed, "git lists no README.md: the check cannot run"
    docs = {path: (ROOT / path).read_text() for path in sorted(committed) if (ROOT / path).is_file()}
    probs = png_problems(pngs, docs, PNG_GENERATORS)
    assert not probs, "\n".join(probs)
    missing = [n for n in PNG_GENERATORS if not (DOCS / n).is_file()]
    assert not missing, f"PNGs with a generator named here but not in docs/: {missing}"


def test_the_projects_words():
    paths = [p for p in _docs() if p.name not in NOT_HELD] + [ROOT / s for s in OWN_SOURCES]
    bad = []
    for p in paths:
        assert p.is_file(), f"{p} missing"
        for k, ln in enumerate(p.read_text().splitlines()):
            # this file holds the paper's file pattern itself, to look for it elsewhere
            paper = PAPER_FILE.search(ln) and p.name != Path(__file__).name
            if OTHER_WORD.search(ln) or paper:
                bad.append(f"{p.relative_to(ROOT)}:{k + 1}: {ln.strip()[:100]}")
    assert not bad, "the specification and the paper by their names and sections:\n" + "\n".join(bad)


# ------------------------------------------------------------------------------ the checkers, planted
def _head() -> str:
    p = git("rev-parse", "--short=7", "HEAD")
    assert p.returncode == 0, p.stderr
    return p.stdout.strip()


def test_checker_generated_doc_with_and_without_its_stamp():
    sha = _head()
    body = "\n| a | b |\n|---|---|\n| 1 | 2 |\n"
    good = f"# Report (generated)\n\nMade by `python -m olswapdac.blocks.amp.postlayout` at commit {sha}.\n" + body
    gen = GENERATED["postlayout_amp.md"]
    assert doc_problems("x.md", good, gen) == []
    assert doc_problems("x.md", good.replace(f" at commit {sha}.", f" at commit {sha} + local changes."), gen) == []
    # the stamp removed, its commit unknown to git, another generator's command, the stamp below the table
    assert doc_problems("x.md", "# Report (generated)\n" + body, gen)
    assert doc_problems("x.md", good.replace(sha, "0000000"), gen)
    assert doc_problems("x.md", good.replace("blocks.amp.postlayout", "blocks.stage.postlayout"), gen)
    assert doc_problems("x.md", "# Report\n" + body + f"\nMade by `python -m olswapdac.blocks.amp.postlayout` "
                        f"at commit {sha}.\n", gen)
    # a real generated doc passes; the same text without its stamp line fails
    real = (DOCS / "agreement.md").read_text()
    assert doc_problems("agreement.md", real, GENERATED["agreement.md"]) == []
    stripped = "\n".join(ln for ln in real.splitlines() if not STAMP_RE.match(ln))
    assert doc_problems("agreement.md", stripped, GENERATED["agreement.md"])


def test_checker_hand_written_tables():
    sha = _head()
    run = f"Read from `olswapdac amp bench loopgain --corner mos_tt --vdd 3.3 --temp 27` at commit {sha}:\n"
    table = "\n| a | b |\n|---|---|\n| 1 | 2 |\n"
    fence = "\n```\nPASS 1\n```\n"
    assert doc_problems("h.md", "# H\n\n" + run + table + fence, None) == []
    assert doc_problems("h.md", "# H\n\n" + run + table, None) == []
    # no run line; a run line in another section; a dirty tree; a commit git does not hold
    assert doc_problems("h.md", "# H\n" + table, None)
    assert doc_problems("h.md", "# H\n" + fence, None)
    assert doc_problems("h.md", "# H\n\n" + run + "\n## Other\n" + table, None)
    assert doc_problems("h.md", "# H\n\n" + run.replace(f"{sha}:", f"{sha} + local changes:") + table, None)
    assert doc_problems("h.md", "# H\n\n" + run.replace(sha, "0000000") + table, None)
    # a command that is not the project's does not name a run
    assert doc_problems("h.md", f"# H\n\n`ls -l` at commit {sha}\n" + table, None)


def test_checker_png_links():
    gens = {"p.png": "olswapdac layout stage"}
    good = {"docs/a.md": "# A\n\n![layout](p.png) Made by `olswapdac layout stage` at commit abc1234.\n"}
    assert png_problems(["p.png"], good, gens) == []
    assert png_problems(["p.png"], {"README.md": "See ![l](docs/p.png), `olswapdac layout stage`.\n"}, gens) == []
    # no generator named near the link; another command named; no link at all; no generator known
    assert png_problems(["p.png"], {"docs/a.md": "# A\n\n![layout](p.png)\n\n`olswapdac layout stage`\n"}, gens)
    assert png_problems(["p.png"], {"docs/a.md": "![layout](p.png) `olswapdac layout amp`\n"}, gens)
    assert png_problems(["p.png"], {"docs/a.md": "# A\n`olswapdac layout stage`\n"}, gens)
    assert png_problems(["q.png"], good, gens)
    # the real docs, with each PNG link's generator taken out, fail
    committed = {path: (ROOT / path).read_text() for path in tracked("docs/*.md", "README.md")}
    pngs = sorted(p.name for p in DOCS.glob("*.png"))
    assert png_problems(pngs, committed, PNG_GENERATORS) == []
    for png in pngs:
        gen = PNG_GENERATORS[png]
        cut = {k: v.replace(f"`{gen}", "`olswapdac spec") for k, v in committed.items()}
        assert png_problems([png], cut, PNG_GENERATORS), png


def test_words_checker_sees_the_word():
    assert OTHER_WORD.search("the " + "B" + "rief's figure")
    assert not OTHER_WORD.search("the specification's figure, briefly")
    assert PAPER_FILE.search("see ../shared/reference/ for the paper")
