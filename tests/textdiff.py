"""Generated reports against their committed text: the lines that differ, named."""


def stale_lines(committed: str, fresh: str) -> list[str]:
    """'line n: committed | fresh' for every line that differs (a missing line reads '<none>')."""
    a, b = committed.splitlines(), fresh.splitlines()
    out = []
    for n in range(max(len(a), len(b))):
        x = a[n] if n < len(a) else "<none>"
        y = b[n] if n < len(b) else "<none>"
        if x != y:
            out.append(f"line {n + 1}: {x} | {y}")
    return out
