"""The cell table of a kit, cells/<kit>.toml."""

import tomllib
from pathlib import Path

from .draw import ParameterError
from .kits import get_kit

ROOT = Path(__file__).resolve().parent.parent


def read(kit, path=None):
    kit = get_kit(kit)
    path = Path(path or ROOT / "cells" / f"{kit.name}.toml")
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"no cell table {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path} is not valid TOML: {error}") from None
    if table.get("kit") != kit.name:
        raise ParameterError(f"{path} is the table of kit '{table.get('kit')}', not {kit.name}")
    cells = table.get("cell")
    if not cells:
        raise ParameterError(f"{path} lists no cells")
    return cells
