import re
import unittest
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"

# The sign-off netlister keeps both branches of a conditional, so a cell must hold none.
CONDITIONAL = re.compile(r"^\s*\.(if|elseif|else|endif)\b", re.IGNORECASE)


def conditionals(text):
    return [number for number, line in enumerate(text.splitlines(), start=1) if CONDITIONAL.match(line)]


class Conditionals(unittest.TestCase):
    def test_finds_each_kind(self):
        text = "* cell\n.subckt c a b\n.if (tg == 0)\nx1 a b\n.ELSE\n.elseif (k)\n  .endif\n.ends c\n"
        self.assertEqual(conditionals(text), [3, 5, 6, 7])

    def test_passes_other_dot_lines(self):
        self.assertEqual(conditionals(".include x.sp\n.ifdef\n.endsub\n* .if in a comment\nx1 a .if\n"), [])

    def test_no_cell_holds_a_conditional(self):
        files = sorted(CELLS.glob("*.sp"))
        self.assertTrue(files, f"no cells under {CELLS}")
        for path in files:
            with self.subTest(cell=path.name):
                self.assertEqual(conditionals(path.read_text()), [])


if __name__ == "__main__":
    unittest.main()
