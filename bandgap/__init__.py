"""Trimmed sub-microamp bandgap reference: design scripts, model and trim procedure."""
