"""Case package: the circle is closed by an import inside a function."""
