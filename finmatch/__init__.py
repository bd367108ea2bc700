"""Matched analog layout primitives for SKY130 and SG13G2."""

__version__ = "0.1.0"
