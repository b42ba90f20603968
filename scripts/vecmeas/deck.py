"""Decks written by command benches: project files inlined, as signoff does for plain decks."""

import re
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.I)


def inline(path, seen=()):
    """The file's lines with every relative .include replaced by the file's own lines."""
    path = Path(path).resolve()
    if path in seen:
        raise ValueError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match[1]).is_absolute():
            lines += inline(path.parent / match[1], (*seen, path))
        else:
            lines.append(line)
    return lines
