"""Text input of the benches, blocks and checks."""

from pathlib import Path


def read_text(path, error):
    """The file as UTF-8 text. A file that cannot be read, or a byte that is not UTF-8, raises
    `error` with one line that names the file (and the line of that byte), where Python would
    print a traceback."""
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except UnicodeDecodeError:
        pass
    except OSError as failure:
        raise error(f"{path}: {failure.strerror}") from None
    data = Path(path).read_bytes()
    try:
        data.decode("utf-8")
    except UnicodeDecodeError as failure:
        line = data.count(b"\n", 0, failure.start) + 1
        raise error(f"{path}:{line}: not a text file (byte 0x{data[failure.start]:02x} is not UTF-8)") from None
    raise error(f"{path}: not a text file")
