"""Tamdac feedback DAC compiler."""

__version__ = "0.1.0"
