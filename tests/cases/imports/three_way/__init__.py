"""Case package: a, b and c in a ring."""
