"""Case package: no module besides this one."""
