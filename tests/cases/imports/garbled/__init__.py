"""Case package: one module does not parse."""
