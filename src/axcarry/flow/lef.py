"""A reader for the parts of a LEF abstract that the flow needs: sites, macros, pins."""

import re
from dataclasses import dataclass, field
from pathlib import Path


class LefError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = "SIGNAL"

    @property
    def supply(self):
        return self.use in ("POWER", "GROUND")


@dataclass
class Macro:
    name: str
    cell_class: str = ""
    site: str = ""
    size: tuple = ()
    pins: dict = field(default_factory=dict)

    def signals(self, direction):
        return [pin.name for pin in self.pins.values() if not pin.supply and pin.direction == direction]


@dataclass
class Library:
    sites: dict = field(default_factory=dict)  # name -> (width, height)
    macros: dict = field(default_factory=dict)


def statements(text, path):
    """Splits LEF text into (line, words) statements.

    A statement ends at ';', except a block's head (MACRO, SITE or PIN and a name, OBS, PORT)
    and an END, which stand alone. SITE and a name followed by ';' is a macro's site.
    """
    tokens = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0]
        tokens.extend((number, token) for token in re.findall(r'"[^"]*"|;|[^\s;]+', line))
    found, words, start = [], [], None
    for index, (number, token) in enumerate(tokens):
        if token == ";":
            if not words:
                raise LefError(f"{path}:{number}: ';' ends an empty statement")
            found.append((start, words))
            words, start = [], None
            continue
        if not words:
            start = number
        words.append(token)
        following = tokens[index + 1][1] if index + 1 < len(tokens) else ""
        head = words[0]
        alone = ((head in ("MACRO", "SITE", "PIN") and len(words) == 2 and following != ";")
                 or (head == "END" and len(words) == 2)
                 or (head in ("OBS", "PORT") and len(words) == 1)
                 or (head == "END" and following in ("MACRO", "SITE", "PIN", "OBS", "PORT", "END")))
        if alone:
            found.append((start, words))
            words, start = [], None
    if words:
        raise LefError(f"{path}:{start}: statement '{' '.join(words)}' has no ';' before the end of the file")
    return found


def number(word, path, line):
    try:
        return float(word)
    except ValueError:
        raise LefError(f"{path}:{line}: '{word}' is not a number") from None


def read(paths, library=None):
    """Reads LEF files into one Library; a missing, empty or garbled file raises LefError."""
    library = library or Library()
    for path in map(Path, paths):
        if not path.is_file():
            raise LefError(f"{path}: LEF file is missing")
        text = path.read_text(errors="replace")
        if not text.strip():
            raise LefError(f"{path}: LEF file is empty")
        parse(statements(text, path), path, library)
    return library


def parse(found, path, library):
    stack = []  # open blocks: (kind, name, line)
    macro = pin = None
    ended = False
    for line, words in found:
        head = words[0]
        where = f"{path}:{line}"
        if ended:
            raise LefError(f"{where}: '{' '.join(words)}' after END LIBRARY")
        if head == "END":
            name = words[1] if len(words) > 1 else ""
            if name == "LIBRARY" and not stack:
                ended = True
                continue
            if not stack:
                raise LefError(f"{where}: END {name} closes no block")
            kind, opened, _ = stack.pop()
            if kind in ("MACRO", "SITE", "PIN") and name != opened:
                raise LefError(f"{where}: END {name} where {kind} {opened} is open")
            if kind in ("OBS", "PORT") and len(words) != 1:
                raise LefError(f"{where}: END {name} where {kind} is open")
            if kind == "MACRO":
                if not macro.size:
                    raise LefError(f"{where}: MACRO {macro.name} has no SIZE")
                library.macros[macro.name] = macro
                macro = None
            elif kind == "PIN":
                pin = None
            continue
        if head == "MACRO" or (head == "SITE" and not stack):
            if stack:
                raise LefError(f"{where}: {head} {words[1]} inside {stack[-1][0]} {stack[-1][1]}")
            stack.append((head, words[1], line))
            if head == "MACRO":
                macro = Macro(words[1])
            continue
        if head == "PIN" and stack and stack[-1][0] == "MACRO":
            stack.append(("PIN", words[1], line))
            pin = macro.pins[words[1]] = Pin(words[1])
            continue
        if head in ("OBS", "PORT"):
            stack.append((head, "", line))
            continue

        inside = stack[-1][0] if stack else ""
        if head == "SIZE" and inside in ("MACRO", "SITE"):
            if len(words) != 4 or words[2] != "BY":
                raise LefError(f"{where}: SIZE needs 'W BY H', not '{' '.join(words[1:])}'")
            size = (number(words[1], path, line), number(words[3], path, line))
            if inside == "MACRO":
                macro.size = size
            else:
                library.sites[stack[-1][1]] = size
        elif head == "CLASS" and inside == "MACRO":
            macro.cell_class = " ".join(words[1:])
        elif head == "SITE" and inside == "MACRO":
            macro.site = words[1]
        elif head == "DIRECTION" and inside == "PIN":
            pin.direction = words[1]
        elif head == "USE" and inside == "PIN":
            pin.use = words[1]
        elif head in ("RECT", "POLYGON"):
            coordinates = words[1:]
            if coordinates and coordinates[0] == "MASK":
                coordinates = coordinates[2:]
            if len(coordinates) < 4 or len(coordinates) % 2:
                raise LefError(f"{where}: {head} with {len(coordinates)} coordinates")
            for word in coordinates:
                number(word, path, line)
    if stack:
        kind, name, line = stack[-1]
        raise LefError(f"{path}:{line}: {kind} {name} is never closed".replace("  ", " "))
    if not ended:
        raise LefError(f"{path}: no END LIBRARY; the file is cut short")
