"""Case package: the circle is closed through __import__."""
