# ----------------------------------------------------------------------------------------------------
# codes.py  Line code split into coarse and fine bits
# ----------------------------------------------------------------------------------------------------

WEIGHTS = (1, 2, 4, 8, 16, 32, 48, 96, 192)


def split(n):
    """(coarse, fine) of code n: the lowest band that holds n with fine >= 16 where it can."""
    if not 48 <= n <= 399:
        raise ValueError(f"code {n} outside 48..399")
    coarse = max(1, (n - 16) // 48)
    return coarse, n - 48 * coarse


def bits(n):
    """c0..c8 of code n, 1 turning a switch on."""
    coarse, fine = split(n)
    return [(fine >> k) & 1 for k in range(6)] + [(coarse >> k) & 1 for k in range(3)]
