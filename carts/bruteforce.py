from fractions import Fraction

from .model import CartsError, Parallel, Series

LIMIT = 8

# a tree as (value, restricted)
_UNIT = (Fraction(1), True)


def trees(leaves):
    """Every ordered binary series/parallel tree of exactly leaves units, each as (value, restricted)."""
    if not 1 <= leaves <= LIMIT:
        raise CartsError(f"brute force covers 1 to {LIMIT} units, not {leaves}")
    every = [[], [_UNIT]]
    for size in range(2, leaves + 1):
        made = []
        for left_size in range(1, size):
            for left, left_restricted in every[left_size]:
                for right, right_restricted in every[size - left_size]:
                    below = left_restricted and right_restricted
                    total = left + right
                    made.append((total, below and total < 1))
                    both = left * right / total
                    made.append((both, below and both < 1))
        every.append(made)
    return every[leaves]


def shapes(leaves, unit):
    """The trees that trees() counts, in its order, as series and parallel pairs of unit."""
    if not 1 <= leaves <= LIMIT:
        raise CartsError(f"brute force covers 1 to {LIMIT} units, not {leaves}")
    every = [[], [unit]]
    for size in range(2, leaves + 1):
        made = []
        for left_size in range(1, size):
            for left in every[left_size]:
                for right in every[size - left_size]:
                    made.append(Series((left, right)))
                    made.append(Parallel((left, right)))
        every.append(made)
    return every[leaves]


def least_counts(max_units, mode="restricted"):
    if mode not in ("restricted", "free"):
        raise CartsError(f"mode {mode!r} is not one of restricted, free")
    least = {}
    for leaves in range(1, max_units + 1):
        for value, restricted in trees(leaves):
            if mode == "free" or restricted:
                least.setdefault(value, leaves)
    return least
