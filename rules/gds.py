from pathlib import Path


class LayoutError(Exception):
    pass


def read(path):
    """A GDS file as a KLayout layout; a missing or unreadable file is an error that names it."""
    import klayout.db as db
    if not Path(path).is_file():
        raise LayoutError(f"cannot read the layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} does not read as GDS ({error})") from None
    return layout
