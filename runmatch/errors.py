class OptionError(ValueError):
    """Bad input, with the option it came from and the values allowed there."""

    def __init__(self, option, message, allowed=None):
        super().__init__(message)
        self.option = option
        self.allowed = allowed

    def line(self):
        text = f"--{self.option}: {self}"
        if self.allowed:
            text += f" (allowed: {self.allowed})"
        return text
