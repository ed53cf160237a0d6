"""The compiler's error, shared by its parts."""


class CompileError(Exception):
    pass
