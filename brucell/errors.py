"""The one error that a user's input raises: it names the argument, and the command exits 2."""


class BadArgument(ValueError):
    def __init__(self, argument, problem):
        self.argument = argument
        self.problem = problem
        flag = "-o" if argument == "o" else f"--{argument.replace('_', '-')}"   # -o is the one short option
        super().__init__(f"{flag}: {problem}")
