"""Bench timings collected by the tests and printed as a table at the end."""
TIMES: list[tuple[str, float]] = []
