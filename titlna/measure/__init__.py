"""Post-processing of ngspice results for the figures ngspice cannot measure alone."""


class MeasurementError(Exception):
    """A figure could not be measured from the data given."""


class RawFileError(MeasurementError):
    """A raw file is missing, unreadable or lacks a vector."""
