"""Deck rendering"""

import functools
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "decks"


# One environment for each set of folders keeps the compiled templates, and its loader still reloads a
# template whose file has changed, so a test that writes a deck of its own sees it.
@functools.lru_cache(maxsize=16)
def environment(*folders):
    loader = jinja2.FileSystemLoader([str(DECKS), *map(str, folders)])
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                              keep_trailing_newline=True)


def render(template, folders=(), **parameters):
    return environment(*map(str, folders)).get_template(template).render(**parameters)
