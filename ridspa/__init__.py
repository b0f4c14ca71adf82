# =============================================================================
# __init__.py   RIDSPA measurement package
# =============================================================================
"""Measurements taken from the RIDSPA benches."""


class MeasurementError(Exception):
    """A figure that cannot be taken from the data given."""
