"""Case package: a and b import each other."""
