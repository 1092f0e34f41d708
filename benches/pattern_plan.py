"""The cycles of the pattern bench: the checkerboard written and read, then its inverse."""

from kt_drive import WORDS, checkerboard


def cycles():
    """[(kind, word, data)] a cycle each; kind is 'write', 'read' or 'idle'."""
    plan = []
    for inverse in (False, True):
        plan += [("write", word, checkerboard(word, inverse)) for word in range(WORDS)]
        plan += [("read", word, checkerboard(word, inverse)) for word in range(WORDS)]
    plan.append(("idle", 0, 0))
    return plan
