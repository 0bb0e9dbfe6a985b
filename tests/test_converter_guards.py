import glob
import os
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
DECK = os.path.join(ROOT, "benches", "converter.sp")


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split("$")[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            elif text.strip() and not text.lstrip().startswith("*"):
                lines.append(text.strip())
    return lines


def read_cells(paths):
    """Subcircuits as name -> (ports, {instance: subcircuit}, tokens of the body)."""
    cells = {}
    current = None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                cells[current] = (set(ports), {}, set())
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith("."):
                _, instances, tokens = cells[current]
                names = [word for word in words[1:] if "=" not in word]
                tokens.update(names)
                if keyword.startswith("x"):
                    instances[keyword] = names[-1]
    return cells


def top_level(path):
    """Instances and node tokens of the deck outside any subcircuit."""
    instances, tokens = {}, set()
    inside = False
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside and not keyword.startswith("."):
            names = [word.strip("[]") for word in words[1:] if "=" not in word]
            tokens.update(names)
            if keyword.startswith("x"):
                instances[keyword] = names[-1]
    return instances, tokens


def resolve(node, cells, instances, tokens):
    """Raises ValueError unless the flattened name is an inner node of its cell."""
    parts = node.split(".")
    if len(parts) == 1:
        if node not in tokens:
            raise ValueError(f"{node}: no such node at the top level")
        return
    cell = instances.get(parts[0])
    if cell is None:
        raise ValueError(f"{node}: no instance {parts[0]} at the top level")
    for name in parts[1:-1]:
        cell = cells[cell][1].get(name)
        if cell is None:
            raise ValueError(f"{node}: no instance {name}")
    ports, _, body = cells[cell]
    if parts[-1] in ports:
        raise ValueError(f"{node}: {parts[-1]} is a port of {cell}, so the name makes a new, floating node")
    if parts[-1] not in body:
        raise ValueError(f"{node}: {cell} has no node {parts[-1]}")


def guards():
    return [line.split() for line in logical_lines(DECK) if line.lower().startswith("nguard")]


class Guards(unittest.TestCase):
    def setUp(self):
        self.cells = read_cells(sorted(glob.glob(os.path.join(ROOT, "cells", "*.sp"))))
        self.instances, self.tokens = top_level(DECK)

    def test_every_guard_node_is_an_inner_node(self):
        found = guards()
        self.assertEqual(len(found), 27)
        for words in found:
            for node in words[1:4]:
                resolve(node, self.cells, self.instances, self.tokens)

    def test_every_comparator_and_level_shifter_has_a_guard(self):
        pairs = {tuple(words[1:3]) for words in guards()}
        self.assertEqual(len(pairs), 27)
        latches = [pair for pair in pairs if pair[0].endswith(".outp") and pair[1].endswith(".outn")]
        shifters = [pair for pair in pairs if pair[0].endswith(".u") and pair[1].endswith(".ub")]
        self.assertEqual((len(latches), len(shifters)), (19, 8))
        self.assertEqual(self.count("comparator"), 19)
        self.assertEqual(self.count("mdac_ref"), 8)

    def count(self, cell, name=None):
        if name is None:
            return sum(self.count(cell, child) for child in self.instances.values())
        if name == cell:
            return 1
        return sum(self.count(cell, child) for child in self.cells.get(name, (set(), {}, set()))[1].values())

    def test_port_and_missing_names_fail(self):
        for bad in ("xdut.xfront.xc1h.q", "xdut.xfront.xc9h.outp", "xdut.xfront.xc1h.outq", "nosuchnode"):
            with self.assertRaises(ValueError):
                resolve(bad, self.cells, self.instances, self.tokens)


if __name__ == "__main__":
    unittest.main()
