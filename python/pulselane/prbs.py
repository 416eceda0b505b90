PERIOD = 127

# x^n + x^m + 1 as (n, m)
POLYNOMIALS = {7: (7, 6), 9: (9, 5), 15: (15, 14)}


def prbs(order, count, seed):
    """PRBS of the given order (7, 9 or 15) as a list of count bits.

    The register of n bits shifts left each bit and takes in bit n-1 xor bit
    m-1, and that new bit is the output, so s[k] = s[k-m] xor s[k-n] with the
    seed as the n bits before s[0] (bit 0 the latest).
    """
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS of order {order!r}")
    length, tap = POLYNOMIALS[order]
    mask = (1 << length) - 1
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise TypeError("seed must be an integer")
    if not 0 < seed <= mask:
        raise ValueError(f"seed {seed:#x} is not a nonzero {length}-bit value")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"count {count!r} is not a nonnegative integer")

    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> (length - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & mask
        bits.append(new)
    return bits


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), s[n] = s[n-6] xor s[n-7]."""
    return prbs(7, count, seed)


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
