# =============================================================================
# figures.py  Reader of "name = number" figure files
# =============================================================================

import math
import re

LINE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class FiguresError(ValueError):
    pass


def read_figures(path, required=()):
    """Figures of a file as a dict; blank lines and '#' comments are skipped."""
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise FiguresError(f"{path}: cannot be read ({error})") from None

    figures = {}
    for number, raw in enumerate(lines, start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path}:{number}"
        match = LINE.fullmatch(line)
        if not match:
            raise FiguresError(f"{where}: expected 'name = number', got '{line}'")
        name, text = match.groups()
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise FiguresError(f"{where}: '{text}' is not a finite number")
        if name in figures:
            raise FiguresError(f"{where}: {name} given twice")
        figures[name] = float(text)

    missing = [name for name in required if name not in figures]
    if missing:
        raise FiguresError(f"{path}: missing {', '.join(missing)}")
    return figures
