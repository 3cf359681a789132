import math
import re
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


# A generated file can carry blocks that other commands write after its own part, each starting
# with a line "# [NAME] written by ...": the sizes file's [dom] of the Kuramoto study and its
# [averager] of the array's sizing, or the predictions' [array].
BLOCK = re.compile(r"^# \[(\w+)\] written by", re.MULTILINE)


def blocks(text):
    # the text before the first block, and every block's text by name, in the file's order
    marks = list(BLOCK.finditer(text))
    head = text[:marks[0].start()] if marks else text
    found = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        found[mark.group(1)] = text[mark.start():following.start() if following else len(text)]
    return head, found


def join_blocks(head, found):
    parts = [head.rstrip() + "\n"] + [block.rstrip() + "\n" for block in found.values()]
    return "\n".join(parts)


def with_block(text, name, block):
    # the text with block NAME replaced, or added at the end
    head, found = blocks(text)
    found[name] = block
    return join_blocks(head, found)


def kept_blocks(path, body):
    # body, the file's own part, followed by the blocks that the file at path carries now
    path = Path(path)
    found = blocks(path.read_text())[1] if path.is_file() else {}
    return join_blocks(body, found) if found else body.rstrip() + "\n"
