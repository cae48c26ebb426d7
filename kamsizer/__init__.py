"""Sizing tool for precision bias front ends on IHP SG13G2."""

__version__ = "0.1.0"
