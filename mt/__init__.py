"""Code that the layout, views, characterisation and checks of meter-taps share."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def shown(path):
    """A path from the repository's root where it lies inside, else as it is."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
