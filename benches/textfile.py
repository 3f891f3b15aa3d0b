"""Text input of the benches, blocks and checks."""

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
