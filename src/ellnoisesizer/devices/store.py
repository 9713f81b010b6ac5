"""Committed fits as small TOML files, written without a TOML library and read with tomllib."""

import math
import tomllib
from pathlib import Path

from .dc import FitError


def format_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if math.isnan(value):
            return "nan"
        if math.isinf(value):
            return "inf" if value > 0 else "-inf"
        return f"{value:.6g}"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(format_value(item) for item in value) + "]"
    if value is None:
        raise FitError("a fit holds no value")
    raise FitError(f"cannot write {type(value).__name__} to TOML")


def format_table(data: dict, prefix: str = "") -> list[str]:
    """A key whose value is None is left out, since TOML has no null."""
    plain = [(key, value) for key, value in data.items() if not isinstance(value, dict) and value is not None]
    nested = [(key, value) for key, value in data.items() if isinstance(value, dict)]
    lines = []
    if prefix and plain:
        lines.append(f"\n[{prefix}]")
    lines += [f"{key} = {format_value(value)}" for key, value in plain]
    for key, value in nested:
        lines += format_table(value, f"{prefix}.{key}" if prefix else str(key))
    return lines


def write_fit(path: Path, header: list[str], data: dict) -> None:
    text = "\n".join(f"# {line}" for line in header) + "\n" + "\n".join(format_table(data)) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def read_fit(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise FitError(f"committed fit missing: {path} (make devices writes it)")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path}: {error}") from None
