"""Ageing of ASAP7 sequential cells with the defect-centric BTI model."""

__version__ = "0.1.0"


class FlowError(Exception):
    """A step that cannot give a trustworthy result. The message names the entry, file or run."""
