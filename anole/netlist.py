import re
from pathlib import Path

import jinja2

from anole import design

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


def um(value):
    return f"{value:g}e-6"


def fill(name, templates=TEMPLATES, **values):
    """Renders one template of the folder templates, stopping with the template's path on any fault."""
    path = Path(templates) / name
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(templates)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        return environment.get_template(name).render(**values)
    except jinja2.TemplateNotFound:
        raise design.DesignError(f"{path}: no such template") from None
    except jinja2.TemplateSyntaxError as error:
        raise design.DesignError(f"{path}: line {error.lineno}: {error.message}") from None
    except jinja2.TemplateError as error:
        raise design.DesignError(f"{path}: {error}") from None


def render(params, source, template="pa_unit.spice.j2", templates=TEMPLATES):
    return fill(template, templates, source=source, um=um, **params)


def devices(text):
    """Instance count per model and the npn13G2 emitter count of a rendered netlist."""
    counts, emitters = {}, 0
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        model = [field for field in fields[1:] if "=" not in field][-1]
        counts[model] = counts.get(model, 0) + 1
        if model == "npn13G2":
            nx = [field.split("=", 1)[1] for field in fields if field.startswith("Nx=")]
            if len(nx) != 1 or not nx[0].isdigit():
                raise design.DesignError(f"netlist line {line!r}: no whole Nx")
            emitters += int(nx[0])
    return counts, emitters


def cell_span(lines, cell, error=ValueError):
    """Index of the .subckt line of cell in lines and of its .ends line, raising error when there is not exactly
    one definition or no end."""
    starts = [i for i, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(starts) != 1:
        raise error(f"the netlist holds {len(starts)} definitions of subckt {cell}, expected 1")
    end = next((i for i in range(starts[0] + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise error(f"subckt {cell} has no .ends")
    return starts[0], end
