# ------------------------------------------------------------------
# templates.py   Jinja2 environment for netlists and Magic Tcl
# ------------------------------------------------------------------
import jinja2

from . import TEMPLATES

_ENVIRONMENT = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(name, **values):
    return _ENVIRONMENT.get_template(name).render(**values)
