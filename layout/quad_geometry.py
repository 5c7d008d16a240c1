def cut_positions(lo, hi, size, space, grid=5):
    """Lower edges (nm) of the most cuts that fit in [lo, hi], centred and on the grid, or [] if none fits."""
    n = (hi - lo + space) // (size + space) if hi - lo >= size else 0
    step = size + space
    if step % grid:
        raise ValueError(f"cut pitch {step} nm is off the {grid} nm grid")
    while n > 0:
        used = n * size + (n - 1) * space
        start = lo + (hi - lo - used) // 2
        start -= start % grid
        if start < lo:
            start += grid
        if start + used <= hi:
            return [start + i * step for i in range(n)]
        n -= 1
    return []
