import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"
POSTS = ["pattern_post.py", "boost_peak_post.py", "read_access_post.py", "write_time_post.py", "retention_post.py", "hold_current_post.py",
         "retention_current_post.py"]


class MissingRun(unittest.TestCase):
    """Each post script fails, and prints no figure, where its deck left no raw file."""

    def test_every_post(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.2", SIGNOFF_VREAD="1.08", SIGNOFF_PART="1")
            for script in POSTS:
                with self.subTest(script=script):
                    done = subprocess.run([sys.executable, str(BENCHES / script)], env=environment, capture_output=True, text=True)
                    self.assertNotEqual(done.returncode, 0)
                    self.assertNotIn(" = ", done.stdout)
                    self.assertIn("raw", done.stderr)


if __name__ == "__main__":
    unittest.main()
