"""Reduced model library"""

import os
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from bisdat import netlist
from bisdat.kit import KitError

NAME = "sky130.reduced.lib.spice"
SECTIONS = ("tt", "tt_mm")

# Statements kept whole at the top level of a section, whatever device they serve
GLOBAL = (".param", ".option", ".options")
BIN = re.compile(r"\.\d+$")

ENCODING = {"encoding": "utf-8", "errors": "surrogateescape"}


class ModelLibError(KitError):
    pass


@dataclass
class Statement:
    keyword: str
    words: list[str]
    lines: list[str]
    where: str


def devices() -> list[str]:
    """Every transistor model that a variant of the project instantiates"""
    names = set()
    for variant in netlist.VARIANTS.values():
        names.update((variant.nmos, variant.pmos))
    return sorted(names)


def _section(path: Path, name: str) -> list[tuple[int, str]]:
    lines, inside = [], False
    try:
        with open(path, **ENCODING) as handle:
            text = list(enumerate(handle, start=1))
    except OSError as error:
        raise ModelLibError(f"cannot read {path}: {error.strerror}") from None
    for number, raw in text:
        words = raw.split()
        keyword = words[0].lower() if words else ""
        if not inside:
            inside = keyword == ".lib" and len(words) == 2 and words[1].lower() == name.lower()
            continue
        if keyword == ".endl":
            return lines
        lines.append((number, raw))
    if inside:
        raise ModelLibError(f"{path}: section {name} has no .endl")
    raise ModelLibError(f"{path}: no section {name}")


def _statements(path: Path, lines, stack: tuple[Path, ...] = ()):
    """Statements of the lines, in order, with every .include replaced by the file's own statements"""
    current = None
    for number, raw in lines:
        text = raw.rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue

        # join continuation lines
        if stripped.startswith("+"):
            if current is None:
                raise ModelLibError(f"{path}:{number}: continuation line without a statement")
            current.lines.append(text)
            current.words += stripped[1:].split()
            continue
        if current is not None:
            yield current
            current = None

        words = stripped.split()
        keyword = words[0].lower()
        if keyword in (".include", ".inc"):
            if len(words) != 2:
                raise ModelLibError(f"{path}:{number}: unreadable include: {stripped}")
            target = (path.parent / words[1].strip("'\"")).resolve()
            if target in stack:
                raise ModelLibError(f"{path}:{number}: {target} includes itself")
            try:
                with open(target, **ENCODING) as handle:
                    included = list(enumerate(handle, start=1))
            except OSError as error:
                raise ModelLibError(f"{path}:{number}: cannot read {target}: {error.strerror}") from None
            yield from _statements(target, included, stack + (target,))
            continue
        current = Statement(keyword, words, [text], f"{path}:{number}")
    if current is not None:
        yield current


@dataclass
class Entry:
    """One top-level item of a section: a global statement, or a definition and its name"""

    statements: list[Statement]
    name: str = ""


def _entries(statements) -> list[Entry]:
    entries, block, depth = [], None, 0
    for statement in statements:
        keyword = statement.keyword

        # collect a subcircuit, nested ones included
        if block is not None:
            block.statements.append(statement)
            if keyword == ".subckt":
                depth += 1
            elif keyword == ".ends":
                depth -= 1
                if depth == 0:
                    entries.append(block)
                    block = None
            continue

        if keyword == ".subckt":
            if len(statement.words) < 2:
                raise ModelLibError(f"{statement.where}: .subckt without a name")
            block, depth = Entry([statement], statement.words[1].lower()), 1
        elif keyword == ".model":
            if len(statement.words) < 2:
                raise ModelLibError(f"{statement.where}: .model without a name")
            entries.append(Entry([statement], BIN.sub("", statement.words[1].lower())))
        elif keyword in GLOBAL:
            entries.append(Entry([statement]))
        else:
            # anything else could change what a kept device sees, so it is not dropped unread
            raise ModelLibError(f"{statement.where}: unexpected statement {statement.words[0]} "
                                f"outside a subcircuit")
    if block is not None:
        raise ModelLibError(f"{block.statements[0].where}: subcircuit {block.name} has no .ends")
    return entries


def _uses(entry: Entry, names) -> set[str]:
    """Names of top-level definitions that an instance or model line of the definition mentions"""
    used = set()
    for statement in entry.statements[1:]:
        if statement.keyword.startswith("."):
            continue
        positional = [word.lower() for word in re.sub(r"\s*=\s*", "=", " ".join(statement.words)).split()
                      if "=" not in word]
        used.update(word for word in positional[1:] if word in names)
    return used


def _reduce(entries: list[Entry], wanted: list[str], where: str) -> list[Entry]:
    names = {entry.name for entry in entries if entry.name}

    # follow the wanted devices through everything their definitions use
    keep, pending = set(), [name.lower() for name in wanted]
    for name in pending:
        if name not in names:
            raise ModelLibError(f"{where} defines no {name}")
    while pending:
        name = pending.pop()
        if name in keep:
            continue
        keep.add(name)
        for entry in entries:
            if entry.name == name:
                pending += sorted(_uses(entry, names) - keep)
    return [entry for entry in entries if not entry.name or entry.name in keep]


def reduced_text(kit, wanted=None) -> str:
    model_lib = Path(kit.model_lib)
    source = model_lib.relative_to(Path(kit.root).parent).as_posix()
    wanted = devices() if wanted is None else wanted
    lines = [f"* Generated by bisdat from the kit's combined library {source}, sections "
             f"{' and '.join(SECTIONS)}, with only the definitions of {', '.join(wanted)}"]
    for section in SECTIONS:
        statements = _statements(model_lib, _section(model_lib, section), (model_lib,))
        entries = _reduce(_entries(statements), wanted, f"{source} section {section}")
        lines += ["", f".lib {section}"]
        for entry in entries:
            for statement in entry.statements:
                lines += statement.lines
        lines.append(f".endl {section}")
    return "\n".join(lines) + "\n"


def _logical(path: Path):
    """(line number, words) of each statement, continuation lines joined and comments dropped"""
    try:
        with open(path, **ENCODING) as handle:
            lines = list(enumerate(handle, start=1))
    except OSError as error:
        raise ModelLibError(f"cannot read {path}: {error.strerror}") from None
    number, words = 0, None
    for index, raw in lines:
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if words is None:
                raise ModelLibError(f"{path}:{index}: continuation line without a statement")
            words += stripped[1:].split()
            continue
        if words is not None:
            yield number, words
        number, words = index, stripped.split()
    if words is not None:
        yield number, words


def defined_devices(library) -> set[str]:
    """Lower-case names of the subcircuits and models that every section of a library defines"""
    library = Path(library)
    sections, section, depth = {}, None, 0
    for number, words in _logical(library):
        keyword = words[0].lower()
        if keyword == ".lib" and section is None and depth == 0 and len(words) == 2:
            section = sections.setdefault(words[1].lower(), set())
        elif keyword == ".endl" and section is not None and depth == 0:
            section = None
        elif section is None:
            raise ModelLibError(f"{library}:{number}: statement outside a section: {' '.join(words)}")
        elif keyword in (".include", ".inc", ".lib"):
            raise ModelLibError(f"{library}:{number}: a reduced library reaches no other file: {' '.join(words)}")
        elif keyword == ".subckt":
            if depth == 0 and len(words) > 1:
                section.add(words[1].lower())
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".model" and depth == 0 and len(words) > 1:
            section.add(BIN.sub("", words[1].lower()))
    if section is not None or depth:
        raise ModelLibError(f"{library}: unfinished section or subcircuit at the end")
    if not sections:
        raise ModelLibError(f"{library}: no sections")
    return set.intersection(*sections.values())


def instantiated(path) -> list[str]:
    """Subcircuits and models that a cell netlist instantiates and does not define itself"""
    path = Path(path)
    used, local = [], set()
    for number, words in _logical(path):
        keyword = words[0].lower()
        positional = [word for word in re.sub(r"\s*=\s*", "=", " ".join(words)).split() if "=" not in word]
        if keyword == ".subckt" and len(words) > 1:
            local.add(words[1].lower())
        elif keyword == ".ends":
            continue
        elif keyword[0] == "x" and len(positional) >= 2:
            used.append(positional[-1])
        elif keyword[0] == "m" and len(positional) >= 6:
            used.append(positional[5])
        else:
            raise ModelLibError(f"{path}:{number}: unreadable netlist line: {' '.join(words)}")
    return list(dict.fromkeys(name for name in used if name.lower() not in local))


def undefined_devices(netlists, library) -> list[tuple[Path, str]]:
    """Each netlist and device that it instantiates and the library lacks"""
    defined = defined_devices(library)
    return [(Path(path), device) for path in netlists for device in instantiated(path)
            if device.lower() not in defined]


def write(kit, folder) -> Path:
    """Write the reduced library into the folder and return its path"""
    folder = Path(folder)
    path = folder / NAME
    text = reduced_text(kit)

    # write a temporary file and rename it, so that no deck ever reads half a library
    folder.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=NAME + ".", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", **ENCODING) as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path
