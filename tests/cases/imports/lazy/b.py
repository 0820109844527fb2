def late():
    from . import a
    return a
