"""The cycles of the pattern bench: a reset cycle, the checkerboard written and read, then its inverse."""

from kt_drive import WORDS, checkerboard

# The controller is held in reset over these leading idle cycles, so that its first access finds every
# register at its reset value.
RESET_CYCLES = 1


def cycles():
    """[(kind, word, data)] a cycle each; kind is 'write', 'read' or 'idle'."""
    plan = [("idle", 0, 0)] * RESET_CYCLES
    for inverse in (False, True):
        plan += [("write", word, checkerboard(word, inverse)) for word in range(WORDS)]
        plan += [("read", word, checkerboard(word, inverse)) for word in range(WORDS)]
    plan.append(("idle", 0, 0))
    return plan
