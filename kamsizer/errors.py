class InputError(Exception):
    """A bad input: the command prints one line naming it and exits with code 2."""
