"""Latch and clock-gate ring oscillators built from the cell netlists."""
