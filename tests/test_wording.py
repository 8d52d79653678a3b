"""Stage 1: no tracked file says that a person did what a program or this team did.

The project's rule: say what was run and how ("run outside CI by the command ... at commit
...", "written directly as a transistor table", "instantiated explicitly in the Verilog"),
never that someone did it with their hands or eyes.  Every file ``git ls-files`` lists is
read as text (PNG pictures, the only binary kind tracked, are recognised by their signature
and left out; any other file that is not UTF-8 text fails the check, which cannot read it)
and searched for the phrases of :data:`PERSON_DID`, case-insensitively.

The patterns are written so that this file does not hold the phrases it looks for; the
check is tried on texts holding each phrase (each must be found) and on the wording that
replaced them (none may be).
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from estrel import REPO

# phrase -> why it is refused; each pattern matches across a line break too
PERSON_DID: dict[str, re.Pattern] = {name: re.compile(rx, re.I) for name, rx in {
    "hands": r"\bby\s+hand\b",
    "manual_work": r"\bmanually\b|\bmanual\s+(?:check|run|step|edit|review|"
                              r"inspection|count|entry|fix|labell?ing|work)s?\b",
    "hand_prefix": r"\bhand[-\s]?(?:written|drawn|made|placed|picked|tuned|edited|checked|"
                   r"counted|copied|typed|coded|crafted|labell?ed|routed|entered|computed|"
                   r"derived|verified|inspected|measured)\b",
    "eyes": r"\bby\s+eye\b|\beyeball(?:ed|ing)?\b|\bvisually\s+(?:checked|inspected|"
              r"verified|confirmed|compared)\b",
    "reading_each": r"\bby\s+(?:reading|looking\s+at|inspecting|going\s+"
                                    r"through)\s+(?:each|every|all)\b",
}.items()}
# PNG's signature: the one binary kind of file tracked (pictures of the datasheets)
PNG = b"\x89PNG\r\n\x1a\n"


def tracked_files(repo: Path = REPO) -> list[Path]:
    """Every file git tracks in ``repo``; a repository git cannot list is an error."""
    done = subprocess.run(["git", "ls-files", "-z"], cwd=repo, capture_output=True)
    if done.returncode != 0:
        raise RuntimeError(f"git ls-files failed in {repo}: {done.stderr.decode()[:200]}")
    names = [n for n in done.stdout.decode().split("\0") if n]
    if not names:
        raise RuntimeError(f"git ls-files lists no file in {repo}")
    return [repo / n for n in names]


def person_did(text: str) -> list[tuple[str, int, str]]:
    """(phrase kind, line number, the words found) for every refused phrase in ``text``."""
    out = []
    for kind, rx in PERSON_DID.items():
        for m in rx.finditer(text):
            out.append((kind, text.count("\n", 0, m.start()) + 1, " ".join(m.group(0).split())))
    return sorted(out, key=lambda f: f[1])


def wording_faults(files: list[Path], repo: Path = REPO) -> list[str]:
    out = []
    for path in files:
        data = path.read_bytes()          # a tracked file that is gone raises: not a pass
        if data.startswith(PNG):
            continue
        try:
            text = data.decode("utf-8")
        except UnicodeDecodeError:
            out.append(f"{path.relative_to(repo)}: not UTF-8 text, cannot be read")
            continue
        out += [f"{path.relative_to(repo)}:{line}: {words!r} ({kind})"
                for kind, line, words in person_did(text)]
    return out


def test_no_tracked_file_says_a_person_did_it():
    files = tracked_files()
    assert any(f.suffix == ".md" for f in files) and any(f.suffix == ".py" for f in files)
    assert wording_faults(files) == []


# each refused phrase, as the landed files held them and in other forms; built from parts so
# that this file itself does not hold them
HAND = "ha" + "nd"
REFUSED = [
    f"run by {HAND} with flexcell 0.4.7",
    f"committed at both steps by\n{HAND}, at commit 79ea043",
    f"every instance is written by {HAND.upper()}",
    f"each cell's transistor netlist, {HAND}-written from its logic",
    f"a {HAND} drawn layout",
    f"{HAND}written parser",
    f"the values were checked man" + "ually",
    f"a man" + "ual check of the report",
    f"confirmed by e" + "ye",
    f"vis" + "ually inspected",
    f"labelled by read" + "ing each record",
]
ACCEPTED = [
    "run outside CI by the command python tests/cost/search_ablation.py at commit 125bd93",
    "written directly as a transistor table from its logic",
    "every instance is written out explicitly in the Verilog",
    "the flow's manual in /opt/orfs/docs",
    "the left-hand side of the equation",
    "handles the case; the handicap of 100 mV",
    "an eye diagram",
]


@pytest.mark.parametrize("text", REFUSED)
def test_each_refused_phrase_is_found(text):
    found = person_did(text)
    assert len(found) == 1, found


@pytest.mark.parametrize("text", ACCEPTED)
def test_plain_wording_passes(text):
    assert person_did(text) == []


def test_check_reads_files_and_refuses_what_it_cannot_read(tmp_path):
    """A file with one refused phrase among clean lines is found with its line; a PNG is
    left out; a file that is not UTF-8 text, a missing file and a folder git does not know
    fail."""
    good = tmp_path / "good.md"
    good.write_text("\n".join(ACCEPTED) + "\n")
    bad = tmp_path / "bad.md"
    bad.write_text("\n".join([*ACCEPTED, REFUSED[0], *ACCEPTED]) + "\n")
    png = tmp_path / "p.png"
    png.write_bytes(PNG + b"\x00\xff" + REFUSED[0].encode())
    latin = tmp_path / "latin.txt"
    latin.write_bytes(b"caf\xe9\n")
    assert wording_faults([good, png], tmp_path) == []
    faults = wording_faults([good, bad], tmp_path)
    assert len(faults) == 1 and faults[0].startswith(f"bad.md:{len(ACCEPTED) + 1}: "), faults
    assert wording_faults([latin], tmp_path) == ["latin.txt: not UTF-8 text, cannot be read"]
    with pytest.raises(FileNotFoundError):
        wording_faults([tmp_path / "gone.md"], tmp_path)
    with pytest.raises(RuntimeError, match="git ls-files"):
        tracked_files(tmp_path)
