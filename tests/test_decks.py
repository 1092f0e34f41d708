import importlib
import sys
import unittest
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

DECKS = {"gen_write_time": "write_time.sp", "gen_read_access": "read_access.sp", "gen_hold_current": "hold_current.sp"}


class Generated(unittest.TestCase):
    """Each deck is what its script writes now."""

    def test_decks(self):
        for script, deck in DECKS.items():
            with self.subTest(deck=deck):
                plan = importlib.import_module(script)
                self.assertEqual((BENCHES / deck).read_text(), "\n".join(plan.deck()) + "\n")

    def test_retention_decks(self):
        import gen_retention as plan

        for hold, deck in plan.DECKS.items():
            with self.subTest(deck=deck):
                self.assertEqual((BENCHES / deck).read_text(), "\n".join(plan.deck(hold)) + "\n")


if __name__ == "__main__":
    unittest.main()
