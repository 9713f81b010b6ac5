"""Base class of every refusal that the command line reports as one line."""

from pathlib import Path


class ToolError(Exception):
    pass


def read_text(path: str | Path, error: type[ToolError] = ToolError) -> str:
    """A UTF-8 input file, refused with its line when it holds another encoding."""
    data = Path(path).read_bytes()
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as fault:
        line = data[:fault.start].count(b"\n") + 1
        raise error(f"{path}: line {line} is not UTF-8 (byte 0x{data[fault.start]:02x})") from None
