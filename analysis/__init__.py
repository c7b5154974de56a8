"""Measurement code shared by the Cupvane benches and the loop model."""
