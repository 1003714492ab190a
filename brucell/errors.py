"""The one error that a user's input raises: it names the argument, and the command exits 2."""


class BadArgument(ValueError):
    def __init__(self, argument, problem):
        self.argument = argument
        self.problem = problem
        flag = f"-{argument}" if len(argument) == 1 else f"--{argument.replace('_', '-')}"
        super().__init__(f"{flag}: {problem}")
