"""OPTAL: standard cells for SKY130 on a 12-track row."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
