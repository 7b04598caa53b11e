"""Chafold: sizing and compilation of a current-mode cascaded folding A/D converter."""

__version__ = "0.1.0"
