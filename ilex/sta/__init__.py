"""OpenSTA runs on our libraries."""
