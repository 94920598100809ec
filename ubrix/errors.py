class UbrixError(Exception):
    """Base of every error that a ubrix command reports as one line."""


class UsageError(UbrixError):
    pass
