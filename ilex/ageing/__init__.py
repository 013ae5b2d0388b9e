"""Defect-centric BTI ageing of cell timing."""
