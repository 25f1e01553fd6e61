"""Functional reference of the Davlo TCAM: stored table and searches.

A word is valid unless it holds the never-match state, written here as n in every bit.
The table comes up invalid, as the host leaves it after power-up.
"""

BITS = 16
WORDS = 16


def parse_pattern(text):
    """A ternary word written bit 15 first, as 0, 1 or x."""
    text = text.strip().lower()
    if len(text) != BITS or set(text) - set("01x"):
        raise ValueError(f"pattern {text!r} is not {BITS} characters of 0, 1 and x")
    return text


def parse_key(text):
    text = text.strip().lower()
    if len(text) != BITS or set(text) - set("01"):
        raise ValueError(f"key {text!r} is not {BITS} characters of 0 and 1")
    return text


def bit(text, index):
    """Character of bit `index` (0 is the least significant) of a pattern or key."""
    return text[BITS - 1 - index]


NEVER = "n"
INVALID = NEVER * BITS


def cell_nodes(value):
    """Levels of d1 and d2 (1 = high) that store a ternary value, or the never-match state."""
    return {"0": (1, 0), "1": (0, 1), "x": (0, 0), NEVER: (1, 1)}[value]


def matches(pattern, key):
    return all(stored in ("x", wanted) for stored, wanted in zip(pattern, key))


def misses(pattern, key):
    """Number of cared bits in which the key differs from the pattern."""
    return sum(stored != "x" and stored != wanted for stored, wanted in zip(pattern, key))


def encode(vector):
    """(hit, address) of a match vector given as a list of 0/1, word 0 first; lowest word wins."""
    for word, value in enumerate(vector):
        if value:
            return 1, word
    return 0, 0


class Table:
    def __init__(self):
        self.words = [INVALID] * WORDS

    def write(self, word, pattern):
        self.words[word] = parse_pattern(pattern)

    def invalidate(self, word):
        self.words[word] = INVALID

    def valid(self, word):
        return self.words[word] != INVALID

    def search(self, key):
        """(match vector word 0 first, hit, address)."""
        key = parse_key(key)
        vector = [int(matches(self.words[word], key)) for word in range(WORDS)]
        return (vector, *encode(vector))
