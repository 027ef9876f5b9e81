# ------------------------------------------------------------------------------
# spice.py    Reader of the hand-written subcircuits
# ------------------------------------------------------------------------------
import dataclasses
import re


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list

    def element(self, name):
        return next(element for element in self.elements if element.name.lower() == name.lower())


def lines(text):
    """Cards with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def read(path):
    """Every .subckt in the file: {name: Subcircuit}."""
    found, inside = {}, None
    with open(path) as handle:
        cards = lines(handle.read())
    for card in cards:
        words = re.sub(r"\s*=\s*", "=", card).split()
        first = words[0].lower()
        if first == ".subckt":
            inside = Subcircuit(words[1], [word for word in words[2:] if "=" not in word], [])
        elif first == ".ends":
            found[inside.name] = inside
            inside = None
        elif inside is not None and not first.startswith("."):
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model = plain[-1] if words[0][0] in "Xx" else ""
            nodes = plain[:-1] if model else plain
            inside.elements.append(Element(words[0], nodes, model, params))
    return found
