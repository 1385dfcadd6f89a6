"""Measurement code for the meetmargin gain-cell macro."""
