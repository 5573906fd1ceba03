"""Deck rendering"""

from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "decks"


def environment(*folders):
    loader = jinja2.FileSystemLoader([str(DECKS), *map(str, folders)])
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                              keep_trailing_newline=True)


def render(template, folders=(), **parameters):
    return environment(*folders).get_template(template).render(**parameters)
