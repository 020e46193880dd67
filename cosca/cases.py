"""Conversions that the column testbenches run, shared by the stimulus writer and the measurements."""

import random

ROWS = 16
FULL = (1 << ROWS) - 1
PATTERN = 0xA5C3
SEED = 7
ANCHORS = 2


def inl_words() -> list[list[int]]:
    """One-plane conversions with 0 to 16 active rows, every weight 1."""
    return [[(1 << count) - 1] for count in range(ROWS + 1)]


def mac_words(conversions: int) -> list[list[int]]:
    """Four-plane conversions: all zero, all one, then a fixed-seed mix."""
    draw = random.Random(SEED)
    words = [[0] * 4, [FULL] * 4]
    while len(words) < conversions:
        words.append([draw.getrandbits(ROWS) for _ in range(4)])
    return words


def mac_weights(conversions: int) -> list[int]:
    """Weights held in each conversion: all ones for the two anchors, the pattern after them."""
    return [FULL if index < ANCHORS else PATTERN for index in range(conversions)]


def ideal_lsb(planes: list[int], weights: int = FULL) -> float:
    """The sum in LSB above R: planes are least significant first."""
    count = len(planes)
    active = [bin(word & weights).count("1") for word in planes]
    if count == 1:
        return float(active[0])
    return sum(n * 2.0 ** (k - count) for k, n in enumerate(active))


BENCH_WORDS = {
    "inl": inl_words(),
    "mac": mac_words(3),
    "mac_long": mac_words(8),
    "wake": [[FULL]] * 6,
    "power": mac_words(4)[2:3],
}

BENCH_WEIGHTS = {bench: mac_weights(len(BENCH_WORDS[bench])) for bench in ("mac", "mac_long")}
