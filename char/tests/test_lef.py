# ------------------------------------------------------------------------------
# test_lef.py   Macro sizes read from LEF
# ------------------------------------------------------------------------------

import os
import tempfile
import unittest

import lef

TEXT = """MACRO first
  CLASS CORE ;
  SIZE 1.44 BY 5.04 ;
END first
MACRO second
  CLASS CORE ;
END second
MACRO third
  SIZE 2.88 BY 5.04 ;
END third
"""


class SizeTest(unittest.TestCase):

    def setUp(self):
        with tempfile.NamedTemporaryFile("w", suffix=".lef", delete=False) as stream:
            stream.write(TEXT)
        self.path = stream.name
        self.addCleanup(os.remove, self.path)

    def test_size(self):
        self.assertEqual(lef.size(self.path, "first"), (1.44, 5.04))
        self.assertEqual(lef.size(self.path, "third"), (2.88, 5.04))

    def test_no_size_takes_no_other_macro(self):
        with self.assertRaisesRegex(lef.LefError, "gives no SIZE for second"):
            lef.size(self.path, "second")

    def test_unknown_macro(self):
        with self.assertRaisesRegex(lef.LefError, "gives no SIZE for fourth"):
            lef.size(self.path, "fourth")

    def test_missing_file(self):
        with self.assertRaisesRegex(lef.LefError, "no LEF"):
            lef.size("/nonexistent/cell.lef", "first")


if __name__ == "__main__":
    unittest.main()
