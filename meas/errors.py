class MeasError(Exception):
    """A figure that cannot be taken from the data at hand."""
