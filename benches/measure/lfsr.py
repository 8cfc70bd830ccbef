from pathlib import Path

SEED = 0xACE1


def dither_bits(count, seed=SEED):
    """Bits shifted out of a 16-bit Fibonacci LFSR, x^16 + x^14 + x^13 + x^11 + 1, one per cycle."""
    if not isinstance(count, int) or count < 1:
        raise ValueError(f"bit count must be a positive integer, not {count!r}")
    if not isinstance(seed, int) or not 0 < seed <= 0xFFFF:
        raise ValueError(f"seed must be a nonzero 16-bit integer, not {seed!r}")

    state = seed
    bits = []
    for _ in range(count):
        bits.append(state & 1)
        feedback = (state ^ (state >> 2) ^ (state >> 3) ^ (state >> 5)) & 1
        state = (state >> 1) | (feedback << 15)
    return bits


def read_bits(path):
    """Dither bits from a file of one 0 or 1 a line, where # starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: bit file not found")
    bits = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        if text not in ("0", "1"):
            raise ValueError(f"{path}:{number}: '{text}' is not a bit")
        bits.append(int(text))
    if not bits:
        raise ValueError(f"{path}: no bits")
    return bits
