import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gds  # noqa: E402


class AreaError(Exception):
    pass


def cell_area(path):
    """Width, height and area of a GDS's top cell, in um."""
    try:
        layout = gds.read(path)
    except gds.LayoutError as error:
        raise AreaError(str(error)) from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AreaError(f"{path} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty():
        raise AreaError(f"{path} draws nothing")
    return box.width(), box.height(), box.width() * box.height()


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="rules/areas.py")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds files")
    parser.add_argument("--out", required=True)
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(arguments)
    lines = [f"# written by rules/areas.py {' '.join(options.cells)}", "cell\twidth_um\theight_um\tarea_um2"]
    try:
        for cell in options.cells:
            width, height, area = cell_area(Path(options.gds) / f"{cell}.gds")
            lines.append(f"{cell}\t{width:.6g}\t{height:.6g}\t{area:.6g}")
    except AreaError as error:
        print(f"areas: {error}", file=sys.stderr)
        return 2
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
