"""The cycles of the pattern bench's two parts."""

from kt_drive import BITS, WORDS, checkerboard

PARTS = (1, 2)

# The controller is held in reset over these leading idle cycles, so that its first access finds every
# register at its reset value.
RESET_CYCLES = 1

ALL_ONES = (1 << BITS) - 1


def check_part(part):
    if part not in PARTS:
        raise ValueError(f"part {part!r}: the pattern runs as part 1 or 2")
    return part


def written(part, word):
    """The word that part writes and reads back. Part 1 writes the checkerboard over its inverse and part 2
    the inverse over the checkerboard, so every write flips every cell of its word."""
    return checkerboard(word, inverse=check_part(part) == 2)


def start_states(part):
    """{word: value} of the array at the start of part: the complement of what it writes."""
    return {word: written(part, word) ^ ALL_ONES for word in range(WORDS)}


def start_dout(part):
    """The DOUT latches start at the complement of the first word read, so that the first read makes an
    edge on every bit, as every later read does on its neighbour's checkerboard."""
    return written(part, 0) ^ ALL_ONES


def cycles(part):
    """[(kind, word, data)] a cycle each; kind is 'write', 'read' or 'idle'."""
    plan = [("idle", 0, 0)] * RESET_CYCLES
    plan += [("write", word, written(part, word)) for word in range(WORDS)]
    plan += [("read", word, written(part, word)) for word in range(WORDS)]
    plan.append(("idle", 0, 0))
    return plan
