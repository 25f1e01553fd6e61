"""Functional reference of the Davlo TCAM: stored table, valid bits, searches."""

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


def cell_nodes(value):
    """Levels of d1 and d2 (1 = high) that store a ternary value."""
    return {"0": (1, 0), "1": (0, 1), "x": (0, 0)}[value]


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
        self.words = ["x" * BITS] * WORDS
        self.valid = [0] * WORDS

    def preset(self, word, pattern):
        self.words[word] = parse_pattern(pattern)
        self.valid[word] = 1

    def write(self, word, pattern):
        self.words[word] = parse_pattern(pattern)
        self.valid[word] = 1

    def invalidate(self, word):
        self.valid[word] = 0

    def search(self, key):
        """(match vector word 0 first, hit, address)."""
        key = parse_key(key)
        vector = [int(self.valid[word] and matches(self.words[word], key)) for word in range(WORDS)]
        return (vector, *encode(vector))
