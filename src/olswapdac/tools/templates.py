"""One Jinja2 environment for every block's SPICE templates (StrictUndefined: a missing size is an error)."""
from __future__ import annotations

from pathlib import Path

import jinja2


def render(block_dir: Path | str, template: str, **params) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(block_dir)),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                             keep_trailing_newline=True)
    return env.get_template(template).render(**params)


def fmt(x: float) -> str:
    """A SPICE number with enough digits (sizes in metres, values in SI)."""
    return f"{x:.6g}"
