"""PRAWL: thick-oxide standard-cell library for IHP SG13G2."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
