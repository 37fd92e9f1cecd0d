"""Crosstalk delay, slew and glitch tables for coupled RC buses."""

__version__ = "0.1.0"
