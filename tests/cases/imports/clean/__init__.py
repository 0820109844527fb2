"""Case package: a imports b, nothing imports a."""
