
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "schematics"


def render(template, **values):
    if not TEMPLATES.is_dir():
        raise FileNotFoundError(f"the schematic templates are missing: {TEMPLATES}")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    return environment.get_template(f"{template}.spice.j2").render(**values)
