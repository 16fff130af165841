"""Measurement code for the olepad channel benches."""
