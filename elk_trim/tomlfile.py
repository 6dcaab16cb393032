"""TOML input files"""

import tomllib
from pathlib import Path


def read(path, error_class, what):
    """Return the parsed file, or raise error_class naming the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise error_class(f"{path}: cannot read the {what} ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise error_class(f"{path}: not valid TOML ({error})") from None
