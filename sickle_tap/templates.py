# ------------------------------------------------------------------
# templates.py   Jinja2 environment for netlists and Magic Tcl
# ------------------------------------------------------------------
import jinja2

from . import PACKAGE


def _blocks():
    """One loader for each block that keeps templates, under the block's name."""
    return {folder.parent.name: jinja2.FileSystemLoader(str(folder))
            for folder in sorted(PACKAGE.glob("*/templates")) if folder.is_dir()}


_ENVIRONMENT = jinja2.Environment(loader=jinja2.PrefixLoader(_blocks()), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(name, **values):
    """A block's template named BLOCK/FILE (dac6/tran.sp.j2), from sickle_tap/BLOCK/templates."""
    return _ENVIRONMENT.get_template(name).render(**values)
