"""PRAWL: thick-oxide standard-cell library for IHP SG13G2."""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def read_toml(path: Path, error=RuntimeError) -> dict:
    """A TOML table; a missing or garbled file raises `error` naming it."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: missing")
    except tomllib.TOMLDecodeError as e:
        raise error(f"{path}: not valid TOML ({e})")
