class AalnaError(Exception):
    """A bad input or a failed tool run, with the file it concerns."""
