"""`python3 -m measure lock`: the lock bench's post script (see measure/ring.py)."""

from .ring import main_lock as main

__all__ = ["main"]
