"""One JSON file of facts per corner, keyed on everything its measurement reads, measured once and read back."""

import hashlib
import json
import os
import re
import shutil
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spice

KEY_DIGITS = 16
CALL = re.compile(r"^[ \t]*\.(include|inc|lib)[ \t]+(\S.*?)[ \t]*$", re.I)
END = re.compile(r"^[ \t]*\.endl\b", re.I)


def table(path, error, what):
    """A cached JSON table of facts; a missing, garbled or non-table file raises error."""
    path = Path(path)
    try:
        facts = json.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{what} {path} are missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as garbled:
        raise error(f"{what} {path} are garbled: {garbled}") from None
    if not isinstance(facts, dict):
        raise error(f"{what} {path} are not a table")
    return facts


def checked_table(path, error, what, check):
    """A cached table that check() accepts; its complaint is raised again with the file's name."""
    facts = table(path, error, what)
    try:
        check(facts)
    except error as complaint:
        raise error(f"{path}: {complaint}") from None
    return facts


def words(text):
    return [word.strip("\"'") for word in text.split()]


def active_lines(lines, section, where):
    """The lines ngspice reads: those outside every .lib section or, when section is given, those inside it."""
    inside, found, kept = None, False, []
    for line in lines:
        call = CALL.match(line)
        if call and call[1].lower() == "lib" and len(words(call[2])) == 1:
            inside = words(call[2])[0].lower()
            found = found or (section is not None and inside == section.lower())
        elif END.match(line):
            inside = None
        elif inside == (None if section is None else section.lower()):
            kept.append(line)
    if section is not None and not found:
        raise spice.SpiceError(f"{where} has no section {section}")
    return kept


def reached(texts):
    """{resolved path: content} of every file that the decks read through .lib and .include lines.

    A relative path is taken from the folder of the file that names it. A deck itself runs in a folder that is
    not known here, so it must name its files by whole paths.
    """
    files, visited = {}, set()

    def follow(lines, folder, where):
        for line in lines:
            call = CALL.match(line)
            if not call:
                continue
            names = words(call[2])
            target = Path(names[0])
            if not target.is_absolute():
                if folder is None:
                    raise spice.SpiceError(f"{where} names {names[0]} by a relative path")
                target = folder / target
            visit(target, names[1] if call[1].lower() == "lib" else None, where)

    def visit(target, section, where):
        resolved = target.resolve()
        if (resolved, section) in visited:
            return
        visited.add((resolved, section))
        if resolved not in files:
            try:
                files[resolved] = target.read_bytes()
            except OSError as error:
                raise spice.SpiceError(f"{where} names {target}, which can't be read ({error.strerror})") from None
        lines = active_lines(files[resolved].decode("utf-8", "replace").splitlines(), section, target)
        follow(lines, target.parent, str(target))

    for name, text in texts.items():
        follow(active_lines(text.splitlines(), None, f"the {name} deck"), None, f"the {name} deck")
    return files


def simulator():
    """The ngspice program that a run starts, as bytes."""
    found = shutil.which("ngspice")
    if found is None:
        raise spice.SpiceError("ngspice is not on PATH")
    return Path(found).resolve().read_bytes()


def key(texts):
    """SHA-256 hex digest of the decks {name: text}, every file they reach, the run's .spiceinit and ngspice."""
    digest = hashlib.sha256()

    def add(label, data):
        digest.update(f"{label} {len(data)}\n".encode())
        digest.update(data)

    add("spiceinit", spice.SPICEINIT.encode())
    add("ngspice", simulator())
    for name, text in texts.items():
        add(f"deck {name}", text.encode())
    for path, content in reached(texts).items():
        add(f"file {path}", content)
    return digest.hexdigest()


def path(folder, corner, texts):
    """FOLDER/CORNER-KEY.json, the cache file of a corner measured by running texts."""
    return Path(folder) / f"{corner.name}-{key(texts)[:KEY_DIGITS]}.json"


def cached(corners, folder, decks, measure, read, jobs=2):
    """{corner name: facts}, each read from its cache file or, where that is missing, measured first.

    decks(corner) gives the corner's deck texts, and measure(corner, texts, run folder) runs exactly those, so a
    cache file is never read for decks or files other than those its key was taken over.
    """
    folder = Path(folder)
    texts = {corner.name: decks(corner) for corner in corners}
    files = {corner.name: path(folder, corner, texts[corner.name]) for corner in corners}
    wanted = [corner for corner in corners if not files[corner.name].is_file()]

    # written under a name of this process and thread first, so neither a killed run nor a second build of the
    # same configuration leaves a half file under the key
    def one(corner):
        file = files[corner.name]
        found = measure(corner, texts[corner.name], folder / "runs" / file.stem)
        file.parent.mkdir(parents=True, exist_ok=True)
        part = file.with_name(f"{file.name}.{os.getpid()}-{threading.get_ident()}.part")
        part.write_text(json.dumps(found, indent=1) + "\n")
        os.replace(part, file)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, wanted))
    return {corner.name: read(files[corner.name]) for corner in corners}
