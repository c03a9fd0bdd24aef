from pathlib import Path

import jinja2

from anole import design

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


def um(value):
    return f"{value:g}e-6"


def render(params, source, template="pa_unit.spice.j2"):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(template).render(source=source, um=um, **params)


def write(design_path, out_dir):
    params = design.load(design_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{params['cell']}.spice"
    target.write_text(render(params, Path(design_path).name))
    return target
