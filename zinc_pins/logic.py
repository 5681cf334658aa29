"""Liberty function strings evaluated on pin levels."""

import itertools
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


def side_states(inputs, pin):
    others = [name for name in inputs if name != pin]
    return [dict(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others))]


def sense(function, inputs, pin):
    """positive_unate, negative_unate or non_unate of the function in pin."""
    rises = falls = False
    for side in side_states(inputs, pin):
        low, high = evaluate(function, side | {pin: 0}), evaluate(function, side | {pin: 1})
        rises |= high > low
        falls |= high < low
    if rises and falls:
        return "non_unate"
    return "positive_unate" if rises else "negative_unate" if falls else None
