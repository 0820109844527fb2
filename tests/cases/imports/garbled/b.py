def broken(:
    from . import a
