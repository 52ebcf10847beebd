"""Dispatch: `python3 -m measure NAME [options]` imports measure.NAME and calls its main(argv).

A subcommand is any module of this package with a main(argv) function, so a new one (sep.py)
plugs in without editing this file. Usage and errors go to stderr; stdout carries figures only.
"""

import importlib
import pkgutil
import re
import sys

import measure


def subcommands():
    names = []
    for info in pkgutil.iter_modules(measure.__path__):
        if info.name.startswith("_"):
            continue
        try:
            module = importlib.import_module(f"measure.{info.name}")
        except Exception:  # a broken module is reported when asked for by name
            continue
        if callable(getattr(module, "main", None)):
            names.append(info.name)
    return sorted(names)


def main(argv) -> int:
    if not argv or argv[0] in ("-h", "--help"):
        sys.stderr.write("usage: python3 -m measure NAME [options]\n"
                         f"NAME is one of: {', '.join(subcommands())}\n")
        return 2
    name, rest = argv[0], argv[1:]
    known = {info.name for info in pkgutil.iter_modules(measure.__path__)}
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or name not in known:
        sys.stderr.write(f"measure: no subcommand {name!r} "
                         f"(one of: {', '.join(subcommands())})\n")
        return 2
    module = importlib.import_module(f"measure.{name}")
    entry = getattr(module, "main", None)
    if not callable(entry):
        sys.stderr.write(f"measure: measure.{name} is a library, not a subcommand "
                         f"(one of: {', '.join(subcommands())})\n")
        return 2
    status = entry(rest)
    return int(status or 0)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
