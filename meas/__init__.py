"""Measurement code for the konari-wake benches."""
