"""The cycles of the pattern bench: the checkerboard written and read, then its inverse."""

WORDS = 16
BITS = 16
PERIOD = 20e-9
FIRST_EDGE = 5e-9
HIGH = 10e-9
LAUNCH = 0.45e-9  # source edge after CLK; the kit buffer brings the arrival near 0.6 ns
EDGE = 100e-12
SETUP = 0.1e-9  # DOUT is sampled this long before the next rising edge


def checkerboard(word, inverse=False):
    value = sum(1 << bit for bit in range(BITS) if (word + bit) % 2 == 0)
    return value ^ 0xFFFF if inverse else value


def cycles():
    """[(kind, word, data)] a cycle each; kind is 'write', 'read' or 'idle'."""
    plan = []
    for inverse in (False, True):
        plan += [("write", word, checkerboard(word, inverse)) for word in range(WORDS)]
        plan += [("read", word, checkerboard(word, inverse)) for word in range(WORDS)]
    plan.append(("idle", 0, 0))
    return plan


def edge(index):
    """The rising CLK edge of cycle index, at the source."""
    return FIRST_EDGE + index * PERIOD


def stop_time():
    return edge(len(cycles()) - 1) + 2e-9
