"""Measurement code of the lucentblock benches."""
