"""The project's own words, over every file git tracks or would track (untracked files not
ignored included; binary files skipped): the project speaks in its own terms, never names a
reference document by its file name, and cites each equation of the source document as
Kusuda, "Analysis of input current noise and even-order harmonic folding in chopper
op-amps", by section and equation.

The checking functions are pure (text in, problems out); each has planted texts it must
flag beside a clean one it must pass, and the file walk runs once more on a planted tree
written in a temporary git repository. The reference documents' file names are read at test
time from the index of the shared references beside the project (REFERENCES, INDEX): no index,
or an index without a file row, fails."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REFERENCES = ROOT.parent / "shared" / "references"
INDEX = REFERENCES / "INDEX.md"

TITLE = "Analysis of input current noise and even-order harmonic folding in chopper op-amps"
AUTHOR = "Kusuda"

# This file is scanned like every other, so it must not hold the words it forbids: each
# pattern is put together from pieces, and so is every planted text that holds one.
_WORD = "bri" + "ef"
_NUMBERED = "iss" + "ue"
FORBIDDEN_WORD = re.compile(r"\b" + _WORD + r"\b", re.IGNORECASE)
NUMBERED_REPORT = re.compile(_NUMBERED + r" ?#?[0-9]", re.IGNORECASE)

# "eq. 13", "Eq. (5)", "eqs. 9/10", "equation 12"; not SPICE's `if phase eq 2` (no dot).
EQUATION = re.compile(r"\b(?:eqs?\.|equations?)\s*\(?[0-9]+\)?", re.IGNORECASE)

# Where an "eq. N" is the source's: every such file must cite it.
CITATION_SCOPE_DIRS = ("docs/", "spec/", "blocks/", "chopflow/", "tests/")
CITATION_SCOPE_FILES = ("README.md",)
# file -> why its "eq. N" is not the source's. Every hit was read when this list was made
# (each file with an "eq. N" cites Kusuda); an entry must name a file that still mentions
# an equation, so the list cannot go stale.
CITATION_EXCEPTIONS: dict[str, str] = {}

# git's own test for a binary file: a NUL byte in the first 8000 bytes
BINARY_PROBE_BYTES = 8000


# ------------------------------------------------------------------ the pure checks

def forbidden_words(text: str) -> list[str]:
    """The whole word the project never uses for its specification, and numbered report
    references ("<report word> 7", "#7"), each as 'line N: match'."""
    problems = []
    for n, line in enumerate(text.splitlines(), 1):
        for rx, what in ((FORBIDDEN_WORD, "a word the project does not use"),
                         (NUMBERED_REPORT, "a numbered report reference")):
            for m in rx.finditer(line):
                problems.append(f"line {n}: {what}: {m.group(0)!r}")
    return problems


def reference_names(index_text: str) -> list[str]:
    """The file names in the index's document table: the first cell of each row, in
    backticks. An index without one is refused, so the check never runs on nothing."""
    names = []
    for line in index_text.splitlines():
        m = re.match(r"\s*\|\s*`([^`]+)`\s*\|", line)
        if m:
            names.append(m.group(1).strip())
    if not names:
        raise ValueError("the reference index has no file row (| `name` | ... |): "
                         "nothing to check project files against")
    return names


def read_reference_names(index: Path = INDEX) -> list[str]:
    if not index.is_file():
        raise FileNotFoundError(f"{index}: the reference index is missing, so the reference "
                                "documents' file names are unknown")
    return reference_names(index.read_text(encoding="utf-8"))


def _name_forms(name: str) -> list[str]:
    """The name and, where it is long enough not to be a common word, its stem: a
    reference is as much named by `kusuda_..._noise` as by `kusuda_..._noise.md`."""
    stem = name.rsplit(".", 1)[0] if "." in name else name
    return [name] + ([stem] if stem != name and len(stem) >= 8 else [])


def reference_file_names(text: str, names: list[str]) -> list[str]:
    """Each reference document's file name (or stem) the text holds, as 'line N: name'."""
    problems = []
    forms = [(f, re.compile(re.escape(f), re.IGNORECASE)) for n in names for f in _name_forms(n)]
    for n, line in enumerate(text.splitlines(), 1):
        for form, rx in forms:
            if rx.search(line):
                problems.append(f"line {n}: names the reference file {form!r}")
    return problems


def _flattened(text: str) -> str:
    """The text as one line: line breaks, with the comment marks and indentation that open
    the next line (#, *, //), read as one space, so a title wrapped in a comment is whole."""
    return re.sub(r"\s+", " ", re.sub(r"\n[ \t]*(?:#+|\*+|//)?[ \t]*", " ", text))


def uncited_equations(text: str) -> list[str]:
    """A text that speaks of "eq. N" must cite the source: name Kusuda and give the title
    in full (the first mention's citation). Problems as 'line N: ...' at the first mention."""
    m = EQUATION.search(text)
    if not m:
        return []
    line = text.count("\n", 0, m.start()) + 1
    problems = []
    if AUTHOR not in text:
        problems.append(f"line {line}: {m.group(0)!r} with no citation: the file never names {AUTHOR}")
    if TITLE not in _flattened(text):
        problems.append(f"line {line}: {m.group(0)!r}, but the file never gives the source's title "
                        f'in full ({AUTHOR}, "{TITLE}", section ..., eq. N)')
    return problems


def in_citation_scope(path: str) -> bool:
    return path in CITATION_SCOPE_FILES or path.startswith(CITATION_SCOPE_DIRS)


# ------------------------------------------------------------------ the files

def _git_files(root: Path, *args: str) -> set:
    out = subprocess.run(["git", "ls-files", *args, "-z"], cwd=root, capture_output=True, text=True)
    if out.returncode != 0:
        raise RuntimeError(f"git ls-files failed in {root}: {out.stderr.strip()}")
    return {f for f in out.stdout.split("\0") if f}


def project_files(root: Path = ROOT) -> list[str]:
    """Tracked files and untracked ones not ignored, as git lists them from the root, less
    the tracked ones deleted in the working tree (git names them: no words left to check).
    git failing, or listing nothing, is an error: the check never passes on no files."""
    files = sorted(_git_files(root, "--cached", "--others", "--exclude-standard") - _git_files(root, "--deleted"))
    if not files:
        raise RuntimeError(f"git ls-files lists no file in {root}")
    return files


def read_texts(root: Path, files: list[str]) -> tuple[dict, list, list]:
    """({path: text}, binary files skipped, problems). A file listed that cannot be read
    (project_files leaves out the deleted ones) and a file that is not binary but does not
    read as UTF-8 are problems, never skipped."""
    texts, binary, problems = {}, [], []
    for f in files:
        p = root / f
        if not p.is_file():
            problems.append(f"{f}: listed but not a file in {root}, so its words cannot be checked")
            continue
        data = p.read_bytes()
        if b"\0" in data[:BINARY_PROBE_BYTES]:
            binary.append(f)
            continue
        try:
            texts[f] = data.decode("utf-8")
        except UnicodeDecodeError as e:
            problems.append(f"{f}: not binary and not UTF-8 ({e}), so its words cannot be checked")
    return texts, binary, problems


def scan(texts: dict, names: list[str]) -> dict:
    """{check: [path: problem, ...]} over the texts; the equation check on the scoped paths
    less the listed exceptions."""
    found = {"words": [], "reference_names": [], "citations": []}
    for f, text in texts.items():
        found["words"] += [f"{f}: {p}" for p in forbidden_words(text)]
        found["reference_names"] += [f"{f}: {p}" for p in reference_file_names(text, names)]
        if in_citation_scope(f) and f not in CITATION_EXCEPTIONS:
            found["citations"] += [f"{f}: {p}" for p in uncited_equations(text)]
    return found


@pytest.fixture(scope="module")
def project():
    files = project_files()
    texts, binary, problems = read_texts(ROOT, files)
    assert not problems, problems
    return texts


@pytest.fixture(scope="module")
def names():
    return read_reference_names()


# ------------------------------------------------------------------ the project

def test_the_walk_reads_the_project(project):
    """The scan covers the files that matter, so an empty or partial listing cannot pass."""
    for f in ("README.md", "spec/spec.yaml", "chopflow/current_noise.py", "docs/current_noise.md",
              "tests/test_project_words.py"):
        assert f in project, f"{f} not among the {len(project)} files scanned"


def test_no_project_file_holds_a_forbidden_word(project, names):
    problems = scan(project, names)["words"]
    assert not problems, "\n".join(problems)


def test_no_project_file_names_a_reference_document_by_its_file_name(project, names):
    problems = scan(project, names)["reference_names"]
    assert not problems, "\n".join(problems)


def test_every_file_that_speaks_of_an_equation_cites_the_source(project, names):
    problems = scan(project, names)["citations"]
    assert not problems, "\n".join(problems)
    cited = [f for f, t in project.items() if in_citation_scope(f) and EQUATION.search(t)]
    assert len(cited) >= 10, f"only {cited} speak of an equation: the pattern reads nothing"


def test_each_citation_exception_still_names_an_equation(project):
    for f, why in CITATION_EXCEPTIONS.items():
        assert why.strip(), f"{f}: an exception without its reason"
        assert f in project and EQUATION.search(project[f]), f"{f}: stale exception ({why})"


def test_reference_names_are_the_indexs_files(names):
    for n in names:
        assert (REFERENCES / n).is_file(), f"{n}: in the index's table but not in {REFERENCES}"


# ------------------------------------------------------------------ the index, removed or garbled

def test_a_missing_index_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="reference index is missing"):
        read_reference_names(tmp_path / "INDEX.md")


@pytest.mark.parametrize("text", [
    "",
    "# Reference documents\n\n| file | title |\n|---|---|\n",
    "| kusuda.md | a name not in backticks |\n",
], ids=["empty", "header_only", "no_backticks"])
def test_an_index_without_a_file_row_fails(tmp_path, text):
    index = tmp_path / "INDEX.md"
    index.write_text(text)
    with pytest.raises(ValueError, match="no file row"):
        read_reference_names(index)


def test_git_failing_fails(tmp_path):
    with pytest.raises(RuntimeError, match="git ls-files failed"):
        project_files(tmp_path)                     # not a repository


# ------------------------------------------------------------------ planted texts

CITED = (f'The switches\' term ({AUTHOR}, "{TITLE}", section II, eq. 5) is flat over gain;\n'
         "eq. 13 reads the current from two output densities.\n")
# The title wrapped over comment lines, as a SPICE deck and a Python file carry it.
CITED_SPICE = ("* the switches' own noise (Kusuda, \"Analysis of input current noise and\n"
               "* even-order harmonic folding in chopper op-amps\", section II, eq. 5 counts it)\n"
               "if phase eq 2\n")
CITED_PYTHON = ('    # the source\'s reading (Kusuda, "Analysis of input current noise and even-order\n'
                '    # harmonic folding in chopper op-amps", section V, eq. 13)\n')
CLEAN = ("A limit is the specification's; it never changes.\n"
         "The lead reads the summary, briefly, and files each finding by name.\n"
         "Tissues and issues without a number are words like any other.\n"
         "if phase eq 2\n")


@pytest.mark.parametrize("line", [
    f"the limit is the {_WORD}'s",
    f"The {_WORD.capitalize()} sets it.",
    f"{_WORD.upper()}: 0.3 pA",
    f"see {_NUMBERED} 7",
    f"see {_NUMBERED.capitalize()} #7",
    f"see {_NUMBERED}#12",
    f"see {_NUMBERED}7",
], ids=["lower", "capital", "upper", "numbered", "hash", "hash_no_space", "no_space"])
def test_a_forbidden_word_is_flagged(line):
    problems = forbidden_words(CLEAN + line + "\n")
    assert len(problems) == 1 and problems[0].startswith("line 5:"), problems


@pytest.mark.parametrize("line", [
    f"{_WORD}ly", f"{_WORD}s", f"de{_WORD}", f"{_NUMBERED}s 7", f"{_NUMBERED} seven", f"{_NUMBERED} # 7",
], ids=["briefly", "plural", "prefixed", "plural_numbered", "spelled", "hash_spaced"])
def test_a_neighbour_of_a_forbidden_word_passes(line):
    assert forbidden_words(line) == []


def test_clean_texts_pass_every_check():
    names = ["alpha_reference_document.md", "beta_notes.md"]
    for text in (CLEAN, CITED, CITED_SPICE, CITED_PYTHON):
        assert forbidden_words(text) == []
        assert reference_file_names(text, names) == []
        assert uncited_equations(text) == []


def test_each_reference_name_alone_is_flagged():
    names = reference_names("| file | title |\n|---|---|\n"
                            "| `alpha_reference_document.md` | A |\n| `beta_notes.md` | B |\n")
    assert names == ["alpha_reference_document.md", "beta_notes.md"]
    assert reference_file_names(CLEAN + "read alpha_reference_document.md first\n", names) == [
        "line 5: names the reference file 'alpha_reference_document.md'",
        "line 5: names the reference file 'alpha_reference_document'"]
    assert reference_file_names(CLEAN + "(see beta_notes.md)\n", names) == [
        "line 5: names the reference file 'beta_notes.md'", "line 5: names the reference file 'beta_notes'"]
    assert reference_file_names("the Alpha_Reference_Document's numbers\n", names) == [
        "line 1: names the reference file 'alpha_reference_document'"]
    assert reference_file_names("beta notes and an alpha reference document\n", names) == []


def test_the_real_reference_names_are_flagged(names):
    for n in names:
        assert reference_file_names(f"as {n} prints it\n", names), n


@pytest.mark.parametrize("text, missing", [
    ("eq. 13 reads the current.\n", ("author", "title")),
    ("The current follows Eq. (5).\n", ("author", "title")),
    ("eqs. 9/10 mix f_en and f_in\n", ("author", "title")),
    ("as equation 12 has it\n", ("author", "title")),
    (f"{AUTHOR}, section V, eq. 13, without the title\n", ("title",)),
    (f'"{TITLE}", section V, eq. 13, without the author\n', ("author",)),
], ids=["eq", "capital_parenthesis", "plural", "equation", "author_only", "title_only"])
def test_an_uncited_equation_is_flagged(text, missing):
    """Each term of the verdict alone: the author missing, the title missing, or both."""
    problems = uncited_equations(CLEAN + text)
    assert len(problems) == len(missing) and all(p.startswith("line 5:") for p in problems), problems
    assert ("author" in missing) == any(f"never names {AUTHOR}" in p for p in problems), problems
    assert ("title" in missing) == any("never gives the source's title" in p for p in problems), problems


def test_an_uncited_equation_is_quoted_whole():
    assert "'eq. 13'" in uncited_equations("as eq. 13 has it\n")[0]
    assert "'Eq. (14)'" in uncited_equations("Eq. (14) sets G_TOT\n")[0]


def test_the_citation_scope():
    for f in ("README.md", "docs/current_noise.md", "spec/spec.yaml", "blocks/a/b.spice",
              "chopflow/current_noise.py", "tests/test_x.py"):
        assert in_citation_scope(f), f
    for f in ("Makefile", ".ci/run", "requirements.txt", "docs_old/x.md", "notes/README.md"):
        assert not in_citation_scope(f), f


# ------------------------------------------------------------------ the walk on a planted tree

def test_the_walk_flags_each_planted_file_and_passes_the_clean_one(tmp_path):
    """A temporary repository with one planted file per check, a clean one, a cited one, an
    uncited "eq." out of the citation scope, an ignored file and a binary file: each check
    flags its own file alone."""
    names = ["alpha_reference_document.md"]
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    planted = {
        "docs/word.md": CLEAN + f"the {_WORD} says so\n",
        "docs/numbered.md": CLEAN + f"see {_NUMBERED} 7\n",
        "blocks/amp/reference.spice": CLEAN.replace("\n", "\n* ") + "alpha_reference_document.md\n",
        "tests/uncited.py": CLEAN + "# eq. 13 reads the current\n",
        "docs/clean.md": CLEAN,
        "chopflow/cited.py": CITED_PYTHON,
        "Makefile": "# eq. 13 out of the citation scope\n",
    }
    for f, text in planted.items():
        (tmp_path / f).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / f).write_text(text)
    (tmp_path / ".gitignore").write_text("build/\n")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "ignored.md").write_text(f"the {_WORD}\n")
    (tmp_path / "docs" / "figure.png").write_bytes(b"\x89PNG\0\0" + f"the {_WORD}".encode())
    files = project_files(tmp_path)
    assert "build/ignored.md" not in files
    texts, binary, problems = read_texts(tmp_path, files)
    assert binary == ["docs/figure.png"] and problems == []
    found = scan(texts, names)
    assert [p.split(":")[0] for p in found["words"]] == ["docs/numbered.md", "docs/word.md"]
    assert [p.split(":")[0] for p in found["reference_names"]] == ["blocks/amp/reference.spice"] * 2
    assert [p.split(":")[0] for p in found["citations"]] == ["tests/uncited.py"] * 2


def test_a_text_file_that_is_not_utf8_is_a_problem(tmp_path):
    (tmp_path / "latin1.md").write_bytes("caf\xe9".encode("latin-1"))
    texts, binary, problems = read_texts(tmp_path, ["latin1.md"])
    assert texts == {} and binary == [] and len(problems) == 1 and "not UTF-8" in problems[0]


def test_a_deleted_file_is_not_listed_and_a_listed_file_missing_is_a_problem(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    for f in ("kept.md", "gone.md"):
        (tmp_path / f).write_text(CLEAN)
    subprocess.run(["git", "add", "kept.md", "gone.md"], cwd=tmp_path, check=True)
    (tmp_path / "gone.md").unlink()
    assert project_files(tmp_path) == ["kept.md"]
    texts, binary, problems = read_texts(tmp_path, ["kept.md", "gone.md"])
    assert list(texts) == ["kept.md"] and len(problems) == 1 and problems[0].startswith("gone.md: listed but not")
