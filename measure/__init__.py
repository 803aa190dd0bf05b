"""Measurement code for the riesel-guard benches."""
