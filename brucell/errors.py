OPTIONS = {"dev": "--dev", "w": "--w", "l": "--l", "fingers": "--fingers", "dummies": "--dummies",
           "pattern": "--pattern", "ratio": "--ratio", "name": "--name", "out": "-o", "sizes": "--set",
           "around": "--around", "kind": "--kind", "unit": "--unit", "groups": "--groups", "size": "--size",
           "block": "BLOCK", "ratio": "--ratio", "n": "--n", "trim": "--trim"}   # keywords that bru takes


class BadArgument(ValueError):
    """A user's input that is refused. The message names the keyword, and bru's option where it has one."""

    def __init__(self, keyword, problem):
        # The output folder was once named "o". Refuse that spelling so a stale call shows up at once.
        if not isinstance(keyword, str) or not keyword.isidentifier() or keyword == "o":
            raise ValueError(f"BadArgument needs the Python keyword of the call (out for -o), not {keyword!r}")
        self.argument = keyword
        self.problem = problem
        if keyword in OPTIONS:
            super().__init__(f"{OPTIONS[keyword]} (keyword {keyword}): {problem}")
        else:
            super().__init__(f"{keyword}: {problem}")


def option(keyword):
    """The option of bru that carries a keyword, or None."""
    return OPTIONS.get(keyword)
