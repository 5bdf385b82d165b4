"""The line's code: N = 48*coarse + fine units, 48 <= N <= 399, fine 0..63 (c0..c5, 1..32 units), coarse
1..7 (c6..c8, 48/96/192 units). One place for the split, used by every bench that sets a code."""

WEIGHTS = (1, 2, 4, 8, 16, 32, 48, 96, 192)


def split(n):
    """(coarse, fine) of code n: the lowest coarse band that holds n with fine >= 16 where it can."""
    if not 48 <= n <= 399:
        raise ValueError(f"code {n} outside 48..399")
    coarse = max(1, (n - 16) // 48)
    return coarse, n - 48 * coarse


def bits(n):
    """c0..c8 of code n (1 turns a switch on)."""
    coarse, fine = split(n)
    return [(fine >> k) & 1 for k in range(6)] + [(coarse >> k) & 1 for k in range(3)]
