# ----------------------------------------------------------------------
# generate.py    Draw a cell from its generator and write its GDS
# ----------------------------------------------------------------------

import argparse
import importlib.util
import os
import sys

from glean import template as kit_template
from glean.cell import CellError
from glean.describe import DescriptionError
from glean.primitives import PrimitiveError
from glean.route.nets import RouterError


def load(path):
    """The generator module at path, which must offer draw(template)."""
    if not os.path.isfile(path):
        raise CellError(f"{path}: no such generator")
    name = os.path.splitext(os.path.basename(path))[0]
    spec = importlib.util.spec_from_file_location(f"generator_{name}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except (SyntaxError, ImportError) as error:
        raise CellError(f"{path}: cannot load the generator ({error})") from None
    if not callable(getattr(module, "draw", None)):
        raise CellError(f"{path}: the generator has no draw(template)")
    return module


def draw(path, template):
    """The cell that the generator at path draws, with its name checked against the file's."""
    cell = load(path).draw(template)
    name = os.path.splitext(os.path.basename(path))[0]
    if cell.name != name:
        raise CellError(f"{path}: the generator draws {cell.name}, not {name}")
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a cell and write its GDS.")
    parser.add_argument("generator", help="cells/CELL.py or tests/cases/NAME.py")
    parser.add_argument("out", help="the GDS to write")
    parser.add_argument("--template", default="build/template.json")
    args = parser.parse_args(argv)
    try:
        cell = draw(args.generator, kit_template.load(args.template))
    except (CellError, DescriptionError, PrimitiveError, RouterError,
            kit_template.TemplateError) as error:
        print(f"generate: {args.generator}: {error}", file=sys.stderr)
        return 1
    for line in cell.report():
        print(line)
    cell.write(args.out)
    print(f"{cell.name}: {args.out}, {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um, "
          f"{cell.area_um2():.4f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
