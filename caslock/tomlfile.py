import math
import tomllib
from pathlib import Path


def read(path, error, hint=""):
    # the whole TOML file as a dict; an unreadable or garbled file raises `error`
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except OSError as problem:
        raise error(f"{path}: cannot read ({problem.strerror}){hint}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: not valid TOML ({problem})") from None


def text_lines(path, error):
    # the lines of a text file; an unreadable or binary file raises `error`
    path = Path(path)
    try:
        return path.read_text().splitlines()
    except OSError as problem:
        raise error(f"{path}: cannot read ({problem.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not a text file") from None


def positive(value, where, error):
    # a finite number above zero; `where` names the key and its value in the message
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise error(f"{where} is not a number")
    if not math.isfinite(value):
        raise error(f"{where} is not finite")
    if not value > 0:
        raise error(f"{where} must be positive")
    return value
