"""What the measurement needs from a bench deck: the transient's stop time.

tstop is the second argument of `.tran TSTEP TSTOP [TSTART [TMAX]] [UIC]` or of a `tran` command
in the .control block. Numbers take ngspice's scale suffixes (f p n u m k meg g t, any case, letters
after the suffix ignored: 132ns = 132n). A value may also be a .param name or a {braced} expression
of numbers and .params with + - * / and parentheses ({trel + 130n}); anything else is refused.

Which statements run: the .control block's `tran` commands, and the .tran card when the deck has no
control block, no `tran` command in it, or a `run` command. All of them must agree on tstop; a
deck that runs transients of different lengths is refused (give --tstop).

A deck that runs transients of different lengths and writes each into its own raw file is read by
write_tstops(): each `write FILE` in the .control block takes the stop time of the last `tran`
command or `run` (the .tran card) above it in the text. Branches and loops are not followed, so a
run that an `if` block repeats longer still counts at the card's length, which the data then pass.
"""

from __future__ import annotations

import ast
import operator
import re

__all__ = ["DeckError", "spice_number", "deck_tstop", "write_tstops"]


class DeckError(Exception):
    """The deck cannot be read or gives no single transient stop time."""


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?([a-z]*)$")


def spice_number(text: str) -> float:
    """Parse an ngspice number: '132n', '0.132u', '1.32e-7', '132ns', '2MEG'."""
    s = text.strip().lower()
    m = _NUMBER.match(s)
    if not m:
        raise DeckError(f"not a number: {text!r}")
    value = float(m.group(1))
    if m.group(2):
        value *= _SCALE[m.group(2)]
    return value


def _logical_lines(text: str):
    """Deck lines with comments stripped and '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        for mark in (";", " $ ", "\t$ ", "//"):
            cut = line.find(mark)
            if cut >= 0:
                line = line[:cut].rstrip()
        if line.endswith(" $"):
            line = line[:-2].rstrip()
        if not line:
            continue
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line)
    return out


_TOKEN = re.compile(r"\s*(?:((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?[a-z]*)|([a-z_]\w*)|([-+*/()]))")
_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
        ast.Div: operator.truediv, ast.UAdd: operator.pos, ast.USub: operator.neg}


def _evaluate(text: str, params: dict) -> float:
    """A number, a .param name, or an arithmetic expression of those (+ - * / parentheses)."""
    src = text.strip().strip("{}'\"").strip().lower()
    out, pos = [], 0
    while pos < len(src):
        m = _TOKEN.match(src, pos)
        if not m or m.end() == pos:
            raise DeckError(f"cannot evaluate {text!r}")
        number, name, op = m.groups()
        if number:
            out.append(repr(spice_number(number)))
        elif name:
            if name not in params:
                raise DeckError(f"{name!r} in {text!r} is not a numeric .param")
            out.append(repr(params[name]))
        else:
            out.append(op)
        pos = m.end()

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](walk(node.operand))
        raise DeckError(f"cannot evaluate {text!r}")

    try:
        return float(walk(ast.parse(" ".join(out), mode="eval")))
    except (SyntaxError, ZeroDivisionError):
        raise DeckError(f"cannot evaluate {text!r}") from None


def _params(lines):
    """Numeric .params in deck order (a later .param line overrides an earlier one)."""
    values = {}
    for line in lines:
        if not line.lower().startswith(".param"):
            continue
        body = line[len(".param"):]
        for name, value in re.findall(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)", body):
            try:
                values[name.lower()] = _evaluate(value, values)
            except DeckError:
                values.pop(name.lower(), None)
    return values


def _value(token: str, params: dict) -> float:
    try:
        return _evaluate(token, params)
    except DeckError as err:
        raise DeckError(f"tstop {token!r}: {err} (give --tstop)") from None


def _deck_lines(path) -> list:
    """The deck's logical lines (continuations joined, comments dropped)."""
    try:
        with open(path, encoding="utf-8", errors="replace") as fh:
            text = fh.read()
    except OSError as err:
        raise DeckError(f"cannot read deck {path}: {err}") from None
    return _logical_lines(text)


def _parts(lines):
    """The deck's .tran cards, and the words of each line of its .control block (None without one)."""
    cards, control, in_control = [], None, False
    for line in lines:
        words = re.findall(r"\{[^}]*\}|'[^']*'|\S+", line)
        head = words[0].lower()
        if head == ".control":
            in_control = True
            if control is None:
                control = []
        elif head == ".endc":
            in_control = False
        elif in_control:
            control.append(words)
        elif head == ".tran":
            cards.append(words)
    return cards, control


def control_words(path) -> list:
    """The words of each line of the deck's .control block."""
    return _parts(_deck_lines(path))[1] or []


def _one_tstop(path, runs, params, many: str, hint: str = "") -> float:
    """The TSTOP that all the transients in `runs` share; `many` says what differed."""
    stops = set()
    for words in runs:
        if len(words) < 3:
            raise DeckError(f"{path}: transient without TSTOP: {' '.join(words)!r}")
        stops.add(_value(words[2], params))
    if len(stops) != 1:
        listed = ", ".join(f"{s:.6g}" for s in sorted(stops))
        raise DeckError(f"{path}: {many} ({listed} s){hint}")
    return stops.pop()


def deck_tstop(path) -> float:
    """The stop time in seconds of the transient(s) the deck runs."""
    lines = _deck_lines(path)
    params = _params(lines)
    cards, control = _parts(lines)
    commands = [w for w in control or [] if w[0].lower() == "tran"]
    has_run = any(w[0].lower() == "run" for w in control or [])
    runs = list(commands)
    if control is None or not commands or has_run:
        runs += cards
    if not runs:
        raise DeckError(f"{path}: no transient (.tran or tran) found")
    tstop = _one_tstop(path, runs, params, "transients of different lengths", "; give --tstop")
    if not tstop > 0:
        raise DeckError(f"{path}: tstop {tstop} is not positive")
    return tstop


def write_tstops(path) -> dict:
    """{raw file name: tstop in s} of every `write` in the deck's .control block."""
    lines = _deck_lines(path)
    params = _params(lines)
    cards, control = _parts(lines)
    card_tstop = _one_tstop(path, cards, params, ".tran cards of different lengths") if cards else None
    out = {}
    tstop = None
    for words in control or []:
        head = words[0].lower()
        if head == "tran":
            if len(words) < 3:
                raise DeckError(f"{path}: transient without TSTOP: {' '.join(words)!r}")
            tstop = _value(words[2], params)
        elif head == "run":
            if card_tstop is None:
                raise DeckError(f"{path}: `run` with no .tran card")
            tstop = card_tstop
        elif head == "write" and len(words) >= 2:
            name = words[1].rsplit("/", 1)[-1]
            if tstop is None:
                raise DeckError(f"{path}: {name} is written before any transient")
            if name in out and out[name] != tstop:
                raise DeckError(f"{path}: {name} is written by transients of different lengths")
            out[name] = tstop
    for name, value in out.items():
        if not value > 0:
            raise DeckError(f"{path}: tstop {value} of {name} is not positive")
    return out
