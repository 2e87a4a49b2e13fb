"""Measurement and gm/ID tools for the purcal filter."""
