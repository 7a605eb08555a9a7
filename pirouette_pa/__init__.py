"""Measurement code of the pirouette-pa power amplifier."""
