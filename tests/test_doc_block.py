# ------------------------------------------------------------------------------------------------
# test_doc_block.py  Known answers for the marked-block rewriter
# ------------------------------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import doc_block  # noqa: E402

BEGIN, END = "<!-- table: begin -->", "<!-- table: end -->"


class Rewrite(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "doc.md")

    def tearDown(self):
        self.folder.cleanup()

    def put(self, text):
        with open(self.path, "w") as stream:
            stream.write(text)

    def read(self):
        with open(self.path) as stream:
            return stream.read()

    def test_block_replaced_rest_kept(self):
        self.put(f"Before.\n\n{BEGIN}\nold\nlines\n{END}\n\nAfter.\n")
        doc_block.rewrite(self.path, BEGIN, END, "new")
        self.assertEqual(self.read(), f"Before.\n\n{BEGIN}\nnew\n{END}\n\nAfter.\n")

    def test_missing_twice_or_reversed_markers_fail(self):
        for text in ["no markers\n", f"{BEGIN}\nold\n", f"{BEGIN}\n{END}\n{BEGIN}\n{END}\n",
                     f"{END}\nold\n{BEGIN}\n"]:
            self.put(text)
            with self.assertRaisesRegex(doc_block.BlockError, "markers missing"):
                doc_block.rewrite(self.path, BEGIN, END, "new")
            self.assertEqual(self.read(), text)

    def test_missing_document_fails(self):
        with self.assertRaises(doc_block.BlockError):
            doc_block.rewrite(self.path, BEGIN, END, "new")


if __name__ == "__main__":
    unittest.main()
