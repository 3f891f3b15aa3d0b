import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import stream  # noqa: E402

LYT = """<?xml version="1.0" encoding="utf-8"?>
<technology>
 <reader-options>
  <lefdef>
   <lef-files>merged.lef</lef-files>
  </lefdef>
 </reader-options>
</technology>
"""


class Technology(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.lyt = self.folder / "sky130hd.lyt"

    def test_the_lef_files_replace_the_merged_one(self):
        self.lyt.write_text(LYT)
        text = stream.technology(self.lyt, ["a.lef", "b.lef"])
        self.assertIn("<lef-files>a.lef</lef-files><lef-files>b.lef</lef-files>", text)
        self.assertNotIn("merged.lef", text)

    def test_no_lef_entry_fails(self):
        self.lyt.write_text(LYT.replace("lef-files", "lef-file"))
        with self.assertRaises(SystemExit) as caught:
            stream.technology(self.lyt, ["a.lef"])
        self.assertEqual(str(caught.exception), f"stream.py: {self.lyt} has no <lef-files> entry")

    def test_a_binary_technology_names_file_and_line(self):
        self.lyt.write_bytes(LYT.encode().replace(b"merged", b"merg\xe9d"))
        with self.assertRaises(SystemExit) as caught:
            stream.technology(self.lyt, ["a.lef"])
        self.assertEqual(str(caught.exception), f"stream.py: {self.lyt}:5: not a text file (byte 0xe9 is not UTF-8)")

    def test_a_folder_names_itself(self):
        with self.assertRaises(SystemExit) as caught:
            stream.technology(self.folder, ["a.lef"])
        self.assertEqual(str(caught.exception), f"stream.py: {self.folder}: Is a directory")


if __name__ == "__main__":
    unittest.main()
