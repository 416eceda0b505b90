"""PRBS7 bit streams and their packing into deserializer words."""

PERIOD = 127


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as a list of count bits.

    The register shifts left each bit and takes in bit 6 xor bit 5, and that
    new bit is the output, so s[n] = s[n-6] xor s[n-7] with the seed as the
    seven bits before s[0] (bit 0 the latest).
    """
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise TypeError("seed must be an integer")
    if not 0 < seed < 0x80:
        raise ValueError(f"seed {seed:#x} is not a nonzero 7-bit value")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"count {count!r} is not a nonnegative integer")

    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def words(bits, width=8):
    """Pack bits into integers, the first bit in time as bit 0 (data0)."""
    if width < 1:
        raise ValueError(f"width {width} must be at least 1")
    bits = list(bits)
    if not bits:
        raise ValueError("no bits")
    if len(bits) % width:
        raise ValueError(f"{len(bits)} bits do not fill whole {width}-bit words")

    packed = []
    for start in range(0, len(bits), width):
        value = 0
        for index, bit in enumerate(bits[start:start + width]):
            if bit not in (0, 1):
                raise ValueError(f"bit {start + index} is {bit!r}, not 0 or 1")
            value |= int(bit) << index
        packed.append(value)
    return packed
