"""Base class of every refusal that the command line reports as one line."""


class ToolError(Exception):
    pass
