# ------------------------------------------------------------------------------------------
# templates.py - the one Jinja environment for decks and Liberty
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import math
from functools import lru_cache
from pathlib import Path

import jinja2

PACKAGE = Path(__file__).parent
FOLDERS = (PACKAGE / "decks", PACKAGE / "prove" / "decks", PACKAGE / "stage" / "decks",
           PACKAGE / "liberty")

DECK_DIGITS = 9
LIBERTY_DIGITS = 10


class TemplateValueError(ValueError):
    pass


# ------------------------------------------------------------------------------------------
# Filters
# ------------------------------------------------------------------------------------------

def deck_number(value: float) -> str:
    if not math.isfinite(value):
        raise TemplateValueError(f"non-finite value {value} in a deck")
    return f"{value:.{DECK_DIGITS}g}"


def liberty_number(value: float) -> str:
    if not math.isfinite(value):
        raise TemplateValueError(f"non-finite value {value} in a library")
    return f"{value:.{LIBERTY_DIGITS}g}"


def liberty_row(values) -> str:
    return ", ".join(liberty_number(value) for value in values)


def liberty_rows(lines, indent: int) -> str:
    """Quoted rows of a values attribute, one per line, continued with a backslash."""
    return (", \\\n" + " " * indent).join(f'"{liberty_row(line)}"' for line in lines)


def comment_text(value) -> str:
    return str(value).replace("*/", "* /")


# ------------------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------------------

@lru_cache(maxsize=None)
def environment() -> jinja2.Environment:
    # A template name found in two folders would be served from the first alone
    seen: dict[str, Path] = {}
    for folder in FOLDERS:
        for path in sorted(folder.glob("*.j2")):
            if path.name in seen:
                raise TemplateValueError(f"template {path.name} stands in {seen[path.name]} "
                                         f"and {folder}")
            seen[path.name] = folder
    loaded = jinja2.Environment(loader=jinja2.FileSystemLoader([str(folder) for folder in FOLDERS]),
                                undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                trim_blocks=True, lstrip_blocks=True)
    loaded.filters.update(n=deck_number, lib=liberty_number, row=liberty_row, rows=liberty_rows,
                          comment=comment_text)
    return loaded


def render(template: str, **values) -> str:
    return environment().get_template(template).render(**values)
