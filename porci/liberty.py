# ==============================================================================
# liberty.py   Liberty copy with state-bounded default internal power
# ==============================================================================

import re
import sys

__all__ = ["LibertyError", "Group", "parse_groups", "bound_default_power"]


class LibertyError(ValueError):
    """A Liberty text that is empty, unbalanced or garbled."""


# ------------------------------------------------------------------------------
# Group tree
# ------------------------------------------------------------------------------
TOKEN     = re.compile(r'"|/\*|[{};]')
HEADER    = re.compile(r"(\w+)\s*\(([^()]*)\)\s*\Z", re.S)
ATTRIBUTE = re.compile(r'(\w+)\s*:\s*(?:"((?:[^"\\]|\\.)*)"|([^;]*?))\s*;', re.S)


class Group:
    """One Liberty group: name (argument) { body }."""

    def __init__(self, name, argument, body_start):
        self.name       = name
        self.argument   = argument.strip().strip('"')
        self.body_start = body_start
        self.body_end   = None
        self.children   = []

    def attributes(self, text):
        """Simple attributes of this group itself, not of its children."""
        pieces = []
        cursor = self.body_start
        for child in self.children:
            pieces.append(text[cursor:child.header_start])
            cursor = child.body_end + 1
        pieces.append(text[cursor:self.body_end])
        found = {}
        for match in ATTRIBUTE.finditer("".join(pieces)):
            value = match.group(2) if match.group(2) is not None else match.group(3)
            found[match.group(1)] = value.strip()
        return found


def parse_groups(text):
    """Top-level groups of a Liberty text, each with its children."""
    root = Group("", "", 0)
    stack = [root]
    statement_start = 0
    position = 0
    while True:
        match = TOKEN.search(text, position)
        if match is None:
            break
        token = match.group(0)
        if token == '"':
            end = match.end()
            while True:
                end = text.find('"', end)
                if end < 0:
                    raise LibertyError("unterminated string at offset %d" % match.start())
                if text[end - 1] != "\\":
                    break
                end += 1
            position = end + 1
            continue
        if token == "/*":
            end = text.find("*/", match.end())
            if end < 0:
                raise LibertyError("unterminated comment at offset %d" % match.start())
            position = end + 2
            continue
        if token == "{":
            header = re.sub(r"/\*.*?\*/", "", text[statement_start:match.start()], flags=re.S)
            parts = HEADER.search(header.strip())
            if parts is None:
                raise LibertyError("group without a header at offset %d" % match.start())
            group = Group(parts.group(1), parts.group(2), match.end())
            group.header_start = statement_start
            stack[-1].children.append(group)
            stack.append(group)
        elif token == "}":
            if len(stack) == 1:
                raise LibertyError("unbalanced '}' at offset %d" % match.start())
            stack.pop().body_end = match.start()
        statement_start = match.end()
        position = match.end()

    if len(stack) != 1:
        raise LibertyError("group '%s' is not closed" % stack[-1].name)
    if not root.children or root.children[0].name != "library":
        raise LibertyError("no library group")
    return root.children


def walk(groups, name):
    for group in groups:
        if group.name == name:
            yield group
        yield from walk(group.children, name)


# ------------------------------------------------------------------------------
# Default internal power on input pins
# ------------------------------------------------------------------------------
# OpenSTA adds an input pin's internal_power group without 'when' at full
# weight to the groups with 'when', so a flop's clock energy counts twice.
# In Liberty the default group holds only for the states that no 'when'
# names, so the copy writes that complement as the default group's 'when'.

def _enclosed(expression):
    """The expression inside one pair of parentheses."""
    expression = expression.strip()
    if expression.startswith("("):
        depth = 0
        for index, character in enumerate(expression):
            depth += {"(": 1, ")": -1}.get(character, 0)
            if depth == 0:
                if index == len(expression) - 1:
                    return expression
                break
    return "(%s)" % expression


def bound_default_power(text):
    """Liberty text with each input pin's default internal power bounded to the
    states that its conditional groups leave out, and the number of groups changed."""
    insertions = []
    for pin in walk(parse_groups(text), "pin"):
        if pin.attributes(text).get("direction") != "input":
            continue

        arcs = {}
        for power in pin.children:
            if power.name != "internal_power":
                continue
            found = power.attributes(text)
            key = (found.get("related_pin"), found.get("related_pg_pin"))
            arcs.setdefault(key, []).append((power, found.get("when")))

        for groups in arcs.values():
            conditions = [when for _, when in groups if when]
            defaults   = [power for power, when in groups if not when]
            if not conditions or not defaults:
                continue
            union = " + ".join(_enclosed(when) for when in conditions)
            for power in defaults:
                insertions.append((power.body_start, '\n        when : "!(%s)";' % union))

    for offset, line in sorted(insertions, reverse=True):
        text = text[:offset] + line + text[offset:]
    return text, len(insertions)


def main(argv):
    if len(argv) != 3:
        print("usage: python -m porci.liberty SOURCE.lib COPY.lib", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            text, changed = bound_default_power(source.read())
    except (OSError, LibertyError) as error:
        print("liberty: %s: %s" % (argv[1], error), file=sys.stderr)
        return 1
    if changed == 0:
        print("liberty: %s has no default internal power to bound" % argv[1], file=sys.stderr)
        return 1
    with open(argv[2], "w") as copy:
        copy.write(text)
    print("liberty: %d default internal power groups bounded" % changed, file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
