"""Paltrim: sizing, layout and proof of a programmable OTA."""

__version__ = "0.1.0"
