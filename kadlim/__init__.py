class MeasureError(Exception):
    """Raised when a result cannot give a trustworthy figure."""
