"""Liberty function strings evaluated on pin levels."""

import re


class FunctionError(ValueError):
    pass


def evaluate(function, levels):
    """Value (0 or 1) of a Liberty function such as "!(A&B)" for {pin: 0 or 1}."""
    tokens = re.findall(r"[A-Za-z_]\w*|[01]|[!&|^()*+']|\S", function.replace(" ", ""))
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else None

    def take():
        nonlocal at
        at += 1
        return tokens[at - 1]

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value |= exclusive()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def both():
        value = unary()
        while peek() in ("&", "*"):
            take()
            value &= unary()
        return value

    def unary():
        token = take() if peek() is not None else None
        if token == "!":
            return 1 - unary()
        if token == "(":
            value = either()
            if take() != ")" if peek() else True:
                raise FunctionError(f"{function}: unbalanced parenthesis")
            return value
        if token in ("0", "1"):
            return int(token)
        if token in levels:
            return int(levels[token]) & 1
        raise FunctionError(f"{function}: cannot read at {token!r}")

    value = either()
    if peek() is not None:
        raise FunctionError(f"{function}: cannot read at {peek()!r}")
    return value
