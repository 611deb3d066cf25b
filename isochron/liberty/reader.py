"""Reading our own Liberty files back, for the paths and the histograms."""

from pathlib import Path

from liberty.parser import parse_liberty
from liberty.tokenized import ParserError


def text(value):
    """An attribute's value as a plain string, or None."""
    if value is None:
        return None
    return str(getattr(value, "value", value)).strip().strip('"').strip()


def read_library(path, error):
    """The parsed library, or the caller's error class naming the file."""
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as problem:
        raise error(f"{path}: cannot be read ({problem.strerror})") from None
    except (ParserError, AssertionError, ValueError) as problem:
        raise error(f"{path}: does not parse as Liberty ({problem})") from None
