import contextlib
import io
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock


class MainCase(unittest.TestCase):
    """A bench's main() run in a temporary folder that stands in for PDK_ROOT, with its models file."""

    bench = None

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        models = self.folder / "sky130A" / self.bench.MODELS
        models.parent.mkdir(parents=True)
        models.write_text("* models\n")

    def run_main(self, **paths):
        error = io.StringIO()
        with mock.patch.dict(os.environ, {"PDK_ROOT": str(self.folder)}), contextlib.redirect_stderr(error):
            with contextlib.ExitStack() as stack:
                for name, path in paths.items():
                    stack.enter_context(mock.patch.object(self.bench, name, path))
                status = self.bench.main()
        return status, error.getvalue().splitlines()
