"""Measurement code for the Gielift benches."""
