"""Text input of the benches, blocks and checks."""

import tomllib
from pathlib import Path


def read_text(path, error):
    """The file as UTF-8 text with its line ends made \\n, as Path.read_text gives it. A file that
    cannot be read, or a byte that is not UTF-8, raises `error` with one line that names the file
    (and the line of that byte), where Python would print a traceback."""
    try:
        data = Path(path).read_bytes()
    except OSError as failure:
        raise error(f"{path}: {failure.strerror}") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as failure:
        line = data.count(b"\n", 0, failure.start) + 1
        raise error(f"{path}:{line}: not a text file (byte 0x{data[failure.start]:02x} is not UTF-8)") from None
    # NUL is valid UTF-8, but no input of these scripts holds one
    if "\0" in text:
        line = text.count("\n", 0, text.index("\0")) + 1
        raise error(f"{path}:{line}: not a text file (a NUL byte)")
    return text.replace("\r\n", "\n").replace("\r", "\n")


def read_toml(path, error):
    """(text, table) of a TOML file, or `error` with the file and the parser's reason."""
    text = read_text(path, error)
    try:
        return text, tomllib.loads(text)
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: {failure}") from None


def read_template(path, error):
    """(text, table) of a row template, which must name itself and its library."""
    text, template = read_toml(path, error)
    for key in ("name", "library"):
        if not isinstance(template.get(key), str) or not template[key]:
            raise error(f"{path}: the template has no {key}")
    return text, template
