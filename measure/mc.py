"""`python3 -m measure mc`: the mismatch bench's post script (see measure/ring.py)."""

from .ring import main_mc as main

__all__ = ["main"]
